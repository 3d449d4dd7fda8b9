# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with ms1.w_um past its greatest limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 32.34
l_um = 0.995
fingers = 28

[ms1]
model = "sg13_lv_pmos"
w_um = 1.23
l_um = 0.555

[ms2]
model = "sg13_lv_nmos"
w_um = 0.275
l_um = 0.53

[md]
model = "sg13_hv_nmos"
w_um = 0.325
l_um = 0.74

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.325
wp_um = 0.65
ln_um = 0.74
lp_um = 0.705

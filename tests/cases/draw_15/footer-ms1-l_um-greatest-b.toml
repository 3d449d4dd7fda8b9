# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with ms1.l_um past its greatest limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 28.48
l_um = 0.795
fingers = 16

[ms1]
model = "sg13_lv_pmos"
w_um = 0.85
l_um = 1.005

[ms2]
model = "sg13_lv_nmos"
w_um = 0.56
l_um = 0.6

[md]
model = "sg13_hv_nmos"
w_um = 0.33
l_um = 0.595

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.33
wp_um = 0.63
ln_um = 0.595
lp_um = 0.47

# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with ms2.l_um past its least limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 15.6
l_um = 0.61
fingers = 8

[ms1]
model = "sg13_lv_pmos"
w_um = 0.41
l_um = 0.995

[ms2]
model = "sg13_lv_nmos"
w_um = 0.24
l_um = 0.125

[md]
model = "sg13_hv_nmos"
w_um = 0.34
l_um = 0.55

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.34
wp_um = 0.445
ln_um = 0.55
lp_um = 0.605

# Written by python -m ugmora.draw random --seed 15 --count 10: inside the limits.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 12.44
l_um = 0.56
fingers = 8

[ms1]
model = "sg13_hv_pmos"
w_um = 0.77
l_um = 0.74
fingers = 2

[ms2]
model = "sg13_lv_nmos"
w_um = 0.17
l_um = 0.495

[md]
model = "sg13_hv_nmos"
w_um = 0.34
l_um = 0.765

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.34
wp_um = 0.395
ln_um = 0.765
lp_um = 0.46

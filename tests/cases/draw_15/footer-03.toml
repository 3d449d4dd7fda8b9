# Written by python -m ugmora.draw random --seed 15 --count 10: inside the limits.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 11.84
l_um = 0.81
fingers = 8

[ms1]
model = "sg13_lv_pmos"
w_um = 1.17
l_um = 0.59

[ms2]
model = "sg13_lv_nmos"
w_um = 0.71
l_um = 0.855

[md]
model = "sg13_hv_nmos"
w_um = 0.325
l_um = 0.89

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.325
wp_um = 0.585
ln_um = 0.89
lp_um = 0.655

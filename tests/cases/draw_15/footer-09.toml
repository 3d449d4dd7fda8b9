# Written by python -m ugmora.draw random --seed 15 --count 10: inside the limits.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 47.04
l_um = 0.845
fingers = 24

[ms1]
model = "sg13_lv_pmos"
w_um = 2.36
l_um = 0.2
fingers = 4

[ms2]
model = "sg13_lv_nmos"
w_um = 0.535
l_um = 0.89

[md]
model = "sg13_hv_nmos"
w_um = 0.335
l_um = 0.645

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.335
wp_um = 0.65
ln_um = 0.645
lp_um = 0.415

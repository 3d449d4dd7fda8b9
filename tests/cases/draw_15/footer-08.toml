# Written by python -m ugmora.draw random --seed 15 --count 10: inside the limits.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 9.38
l_um = 0.985
fingers = 28

[ms1]
model = "sg13_lv_pmos"
w_um = 0.48
l_um = 0.245

[ms2]
model = "sg13_lv_nmos"
w_um = 0.515
l_um = 0.21

[md]
model = "sg13_hv_nmos"
w_um = 0.3
l_um = 0.735

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.3
wp_um = 0.335
ln_um = 0.735
lp_um = 0.56

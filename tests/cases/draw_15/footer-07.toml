# Written by python -m ugmora.draw random --seed 15 --count 10: inside the limits.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 3.24
l_um = 0.975
fingers = 8

[ms1]
model = "sg13_lv_pmos"
w_um = 0.475
l_um = 0.33
fingers = 1

[ms2]
model = "sg13_lv_nmos"
w_um = 0.785
l_um = 0.85

[md]
model = "sg13_hv_nmos"
w_um = 0.335
l_um = 0.765

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.335
wp_um = 0.325
ln_um = 0.765
lp_um = 0.72

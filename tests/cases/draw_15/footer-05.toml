# Written by python -m ugmora.draw random --seed 15 --count 10: inside the limits.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 12.0
l_um = 0.975
fingers = 24

[ms1]
model = "sg13_hv_pmos"
w_um = 1.485
l_um = 0.505
fingers = 3

[ms2]
model = "sg13_lv_nmos"
w_um = 0.555
l_um = 0.625

[md]
model = "sg13_hv_nmos"
w_um = 0.335
l_um = 0.665

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.335
wp_um = 0.58
ln_um = 0.665
lp_um = 0.445

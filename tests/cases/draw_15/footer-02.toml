# Written by python -m ugmora.draw random --seed 15 --count 10: inside the limits.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 24.92
l_um = 0.745
fingers = 28

[ms1]
model = "sg13_lv_pmos"
w_um = 3.1
l_um = 0.23
fingers = 4

[ms2]
model = "sg13_lv_nmos"
w_um = 0.61
l_um = 0.69

[md]
model = "sg13_hv_nmos"
w_um = 0.345
l_um = 0.65

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.345
wp_um = 0.585
ln_um = 0.65
lp_um = 0.655

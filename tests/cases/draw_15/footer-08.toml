# Written by python -m ugmora.draw random --seed 15 --count 10: inside the limits.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 6.04
l_um = 0.93
fingers = 4

[ms1]
model = "sg13_hv_pmos"
w_um = 1.78
l_um = 0.895
fingers = 4

[ms2]
model = "sg13_lv_nmos"
w_um = 0.72
l_um = 0.455

[md]
model = "sg13_hv_nmos"
w_um = 0.35
l_um = 0.5

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.35
wp_um = 0.305
ln_um = 0.5
lp_um = 0.435

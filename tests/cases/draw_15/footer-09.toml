# Written by python -m ugmora.draw random --seed 15 --count 10: inside the limits.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 18.9
l_um = 0.81
fingers = 12

[ms1]
model = "sg13_lv_pmos"
w_um = 0.765
l_um = 0.765

[ms2]
model = "sg13_lv_nmos"
w_um = 0.205
l_um = 0.77

[md]
model = "sg13_hv_nmos"
w_um = 0.3
l_um = 0.75

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.3
wp_um = 0.35
ln_um = 0.75
lp_um = 0.76

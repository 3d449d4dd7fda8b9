# Written by python -m ugmora.draw random --seed 15 --count 10: inside the limits.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 5.2
l_um = 0.78
fingers = 16

[ms1]
model = "sg13_lv_pmos"
w_um = 1.09
l_um = 0.175

[ms2]
model = "sg13_lv_nmos"
w_um = 0.35
l_um = 0.435

[md]
model = "sg13_hv_nmos"
w_um = 0.3
l_um = 0.485

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.3
wp_um = 0.39
ln_um = 0.485
lp_um = 0.635

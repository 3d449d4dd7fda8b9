# Written by python -m ugmora.draw random --seed 15 --count 10: inside the limits.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 26.4
l_um = 0.59
fingers = 24

[ms1]
model = "sg13_lv_pmos"
w_um = 0.54
l_um = 0.78

[ms2]
model = "sg13_lv_nmos"
w_um = 0.685
l_um = 0.425

[md]
model = "sg13_hv_nmos"
w_um = 0.345
l_um = 0.74

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.345
wp_um = 0.565
ln_um = 0.74
lp_um = 0.71

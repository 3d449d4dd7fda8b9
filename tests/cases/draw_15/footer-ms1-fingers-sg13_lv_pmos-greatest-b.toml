# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with ms1.fingers past its greatest limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 5.82
l_um = 0.47
fingers = 4

[ms1]
model = "sg13_lv_pmos"
w_um = 4.9
l_um = 0.345
fingers = 5

[ms2]
model = "sg13_lv_nmos"
w_um = 0.15
l_um = 0.91

[md]
model = "sg13_hv_nmos"
w_um = 0.35
l_um = 0.74

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.35
wp_um = 0.58
ln_um = 0.74
lp_um = 0.415

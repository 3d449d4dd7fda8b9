# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with ms1.finger_w_um past its greatest limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 22.44
l_um = 0.715
fingers = 12

[ms1]
model = "sg13_hv_pmos"
w_um = 2.415
l_um = 0.54
fingers = 3

[ms2]
model = "sg13_lv_nmos"
w_um = 0.365
l_um = 0.605

[md]
model = "sg13_hv_nmos"
w_um = 0.36
l_um = 0.81

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.36
wp_um = 0.39
ln_um = 0.81
lp_um = 0.72

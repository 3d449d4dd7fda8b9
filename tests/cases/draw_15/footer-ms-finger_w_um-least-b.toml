# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with ms.finger_w_um past its least limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 2.36
l_um = 0.51
fingers = 8

[ms1]
model = "sg13_lv_pmos"
w_um = 0.93
l_um = 0.555
fingers = 3

[ms2]
model = "sg13_lv_nmos"
w_um = 0.55
l_um = 0.565

[md]
model = "sg13_hv_nmos"
w_um = 0.335
l_um = 0.92

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.335
wp_um = 0.65
ln_um = 0.92
lp_um = 0.705

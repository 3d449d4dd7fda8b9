# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with ms1.finger_w_um past its greatest limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 59.04
l_um = 0.53
fingers = 32

[ms1]
model = "sg13_lv_pmos"
w_um = 1.23
l_um = 0.56
fingers = 1

[ms2]
model = "sg13_lv_nmos"
w_um = 0.495
l_um = 0.585

[md]
model = "sg13_hv_nmos"
w_um = 0.31
l_um = 0.485

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.31
wp_um = 0.595
ln_um = 0.485
lp_um = 0.77

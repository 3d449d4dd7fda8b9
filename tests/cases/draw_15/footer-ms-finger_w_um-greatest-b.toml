# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with ms.finger_w_um past its greatest limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 16.92
l_um = 0.545
fingers = 8

[ms1]
model = "sg13_hv_pmos"
w_um = 0.8
l_um = 0.94
fingers = 1

[ms2]
model = "sg13_lv_nmos"
w_um = 0.74
l_um = 0.33

[md]
model = "sg13_hv_nmos"
w_um = 0.35
l_um = 0.575

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.35
wp_um = 0.645
ln_um = 0.575
lp_um = 0.75

# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with ms.finger_w_um past its least limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 5.9
l_um = 0.975
fingers = 20

[ms1]
model = "sg13_lv_pmos"
w_um = 0.185
l_um = 0.68

[ms2]
model = "sg13_lv_nmos"
w_um = 0.64
l_um = 0.145

[md]
model = "sg13_hv_nmos"
w_um = 0.35
l_um = 0.67

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.35
wp_um = 0.545
ln_um = 0.67
lp_um = 0.73

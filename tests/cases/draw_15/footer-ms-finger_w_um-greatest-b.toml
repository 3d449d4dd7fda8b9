# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with ms.finger_w_um past its greatest limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 8.46
l_um = 0.61
fingers = 4

[ms1]
model = "sg13_lv_pmos"
w_um = 0.465
l_um = 0.765

[ms2]
model = "sg13_lv_nmos"
w_um = 0.57
l_um = 0.545

[md]
model = "sg13_hv_nmos"
w_um = 0.315
l_um = 0.885

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.315
wp_um = 0.5
ln_um = 0.885
lp_um = 0.71

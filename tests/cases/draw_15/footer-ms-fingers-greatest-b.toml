# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with ms.fingers past its greatest limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 23.94
l_um = 0.51
fingers = 36

[ms1]
model = "sg13_lv_pmos"
w_um = 1.87
l_um = 0.285
fingers = 2

[ms2]
model = "sg13_lv_nmos"
w_um = 0.235
l_um = 0.405

[md]
model = "sg13_hv_nmos"
w_um = 0.33
l_um = 0.58

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.33
wp_um = 0.5
ln_um = 0.58
lp_um = 0.445

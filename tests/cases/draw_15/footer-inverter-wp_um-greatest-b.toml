# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with inverter.wp_um past its greatest limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 55.58
l_um = 0.515
fingers = 28

[ms1]
model = "sg13_lv_pmos"
w_um = 1.04
l_um = 0.64

[ms2]
model = "sg13_lv_nmos"
w_um = 0.57
l_um = 0.54

[md]
model = "sg13_hv_nmos"
w_um = 0.335
l_um = 0.61

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.335
wp_um = 0.655
ln_um = 0.61
lp_um = 0.57

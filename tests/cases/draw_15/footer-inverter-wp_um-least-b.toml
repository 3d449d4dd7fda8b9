# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with inverter.wp_um past its least limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 19.44
l_um = 0.54
fingers = 12

[ms1]
model = "sg13_hv_pmos"
w_um = 0.92
l_um = 0.68
fingers = 2

[ms2]
model = "sg13_lv_nmos"
w_um = 0.655
l_um = 0.49

[md]
model = "sg13_hv_nmos"
w_um = 0.35
l_um = 0.495

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.35
wp_um = 0.295
ln_um = 0.495
lp_um = 0.64

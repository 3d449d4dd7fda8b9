# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with ms1.fingers past its least limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 34.8
l_um = 0.965
fingers = 24

[ms1]
model = "sg13_hv_pmos"
w_um = 0.645
l_um = 0.71
fingers = 0

[ms2]
model = "sg13_lv_nmos"
w_um = 0.715
l_um = 0.645

[md]
model = "sg13_hv_nmos"
w_um = 0.355
l_um = 0.855

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.355
wp_um = 0.62
ln_um = 0.855
lp_um = 0.475

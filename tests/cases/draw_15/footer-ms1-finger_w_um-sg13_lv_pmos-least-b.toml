# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with ms1.finger_w_um past its least limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 29.76
l_um = 0.78
fingers = 24

[ms1]
model = "sg13_lv_pmos"
w_um = 0.29
l_um = 0.955
fingers = 2

[ms2]
model = "sg13_lv_nmos"
w_um = 0.295
l_um = 0.805

[md]
model = "sg13_hv_nmos"
w_um = 0.355
l_um = 0.745

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.355
wp_um = 0.4
ln_um = 0.745
lp_um = 0.615

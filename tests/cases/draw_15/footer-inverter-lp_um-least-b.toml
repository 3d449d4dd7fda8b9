# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with inverter.lp_um past its least limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 16.94
l_um = 0.64
fingers = 28

[ms1]
model = "sg13_lv_pmos"
w_um = 1.03
l_um = 0.41

[ms2]
model = "sg13_lv_nmos"
w_um = 0.495
l_um = 0.335

[md]
model = "sg13_hv_nmos"
w_um = 0.345
l_um = 0.615

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.345
wp_um = 0.485
ln_um = 0.615
lp_um = 0.395

# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with md.l_um past its least limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 7.46
l_um = 0.88
fingers = 4

[ms1]
model = "sg13_lv_pmos"
w_um = 0.735
l_um = 0.695

[ms2]
model = "sg13_lv_nmos"
w_um = 0.185
l_um = 0.56

[md]
model = "sg13_hv_nmos"
w_um = 0.335
l_um = 0.445

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.335
wp_um = 0.465
ln_um = 0.445
lp_um = 0.645

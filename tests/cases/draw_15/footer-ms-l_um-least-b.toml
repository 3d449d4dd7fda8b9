# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with ms.l_um past its least limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 35.98
l_um = 0.445
fingers = 28

[ms1]
model = "sg13_hv_pmos"
w_um = 2.07
l_um = 0.645
fingers = 3

[ms2]
model = "sg13_lv_nmos"
w_um = 0.15
l_um = 0.31

[md]
model = "sg13_hv_nmos"
w_um = 0.32
l_um = 0.605

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.32
wp_um = 0.615
ln_um = 0.605
lp_um = 0.725

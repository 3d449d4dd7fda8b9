# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with ms1.l_um past its greatest limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 41.2
l_um = 0.615
fingers = 20

[ms1]
model = "sg13_hv_pmos"
w_um = 1.2
l_um = 1.005
fingers = 3

[ms2]
model = "sg13_lv_nmos"
w_um = 0.52
l_um = 0.32

[md]
model = "sg13_hv_nmos"
w_um = 0.335
l_um = 0.87

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.335
wp_um = 0.625
ln_um = 0.87
lp_um = 0.55

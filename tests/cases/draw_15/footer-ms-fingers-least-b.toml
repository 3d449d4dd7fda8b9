# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with ms.fingers past its least limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 3.08
l_um = 0.705
fingers = 2

[ms1]
model = "sg13_lv_pmos"
w_um = 2.29
l_um = 0.435
fingers = 2

[ms2]
model = "sg13_lv_nmos"
w_um = 0.615
l_um = 0.69

[md]
model = "sg13_hv_nmos"
w_um = 0.345
l_um = 0.7

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.345
wp_um = 0.53
ln_um = 0.7
lp_um = 0.64

# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with ms.model past its drawn model limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_lv_nmos"
w_um = 2.38
l_um = 0.965
fingers = 4

[ms1]
model = "sg13_hv_pmos"
w_um = 1.58
l_um = 0.98
fingers = 4

[ms2]
model = "sg13_lv_nmos"
w_um = 0.175
l_um = 0.29

[md]
model = "sg13_hv_nmos"
w_um = 0.335
l_um = 0.63

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.335
wp_um = 0.49
ln_um = 0.63
lp_um = 0.75

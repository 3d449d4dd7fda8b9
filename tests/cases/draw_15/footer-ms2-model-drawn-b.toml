# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with ms2.model past its drawn model limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 33.0
l_um = 0.865
fingers = 24

[ms1]
model = "sg13_lv_pmos"
w_um = 0.855
l_um = 0.93

[ms2]
model = "sg13_hv_nmos"
w_um = 0.635
l_um = 0.45

[md]
model = "sg13_hv_nmos"
w_um = 0.335
l_um = 0.925

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.335
wp_um = 0.445
ln_um = 0.925
lp_um = 0.665

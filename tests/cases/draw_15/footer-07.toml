# Written by python -m ugmora.draw random --seed 15 --count 10: inside the limits.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 42.42
l_um = 0.665
fingers = 28

[ms1]
model = "sg13_lv_pmos"
w_um = 0.715
l_um = 0.22

[ms2]
model = "sg13_lv_nmos"
w_um = 0.495
l_um = 0.735

[md]
model = "sg13_hv_nmos"
w_um = 0.31
l_um = 0.52

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.31
wp_um = 0.615
ln_um = 0.52
lp_um = 0.645

# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with ms1.model past its drawn model limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 3.46
l_um = 0.47
fingers = 4

[ms1]
model = "sg13_hv_pmos"
w_um = 0.6
l_um = 0.63

[ms2]
model = "sg13_lv_nmos"
w_um = 0.57
l_um = 0.795

[md]
model = "sg13_hv_nmos"
w_um = 0.32
l_um = 0.825

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.32
wp_um = 0.5
ln_um = 0.825
lp_um = 0.605

# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with ms2.model past its drawn model limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 22.4
l_um = 0.77
fingers = 20

[ms1]
model = "sg13_lv_pmos"
w_um = 4.88
l_um = 0.91
fingers = 4

[ms2]
model = "sg13_hv_nmos"
w_um = 0.465
l_um = 0.45

[md]
model = "sg13_hv_nmos"
w_um = 0.36
l_um = 0.545

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.36
wp_um = 0.495
ln_um = 0.545
lp_um = 0.64

# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with inverter.pmos_model past its drawn model limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 55.58
l_um = 0.61
fingers = 28

[ms1]
model = "sg13_hv_pmos"
w_um = 2.14
l_um = 0.805
fingers = 4

[ms2]
model = "sg13_lv_nmos"
w_um = 0.245
l_um = 0.14

[md]
model = "sg13_hv_nmos"
w_um = 0.315
l_um = 0.49

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.315
wp_um = 0.53
ln_um = 0.49
lp_um = 0.42

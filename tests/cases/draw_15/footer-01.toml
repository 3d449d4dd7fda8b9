# Written by python -m ugmora.draw random --seed 15 --count 10: inside the limits.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 24.36
l_um = 0.995
fingers = 24

[ms1]
model = "sg13_lv_pmos"
w_um = 1.77
l_um = 0.42
fingers = 3

[ms2]
model = "sg13_lv_nmos"
w_um = 0.41
l_um = 0.58

[md]
model = "sg13_hv_nmos"
w_um = 0.36
l_um = 0.65

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.36
wp_um = 0.44
ln_um = 0.65
lp_um = 0.595

# Written by python -m ugmora.draw random --seed 15 --count 10: inside the limits.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 10.48
l_um = 0.985
fingers = 8

[ms1]
model = "sg13_hv_pmos"
w_um = 0.595
l_um = 0.86
fingers = 1

[ms2]
model = "sg13_lv_nmos"
w_um = 0.525
l_um = 0.64

[md]
model = "sg13_hv_nmos"
w_um = 0.34
l_um = 0.595

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.34
wp_um = 0.41
ln_um = 0.595
lp_um = 0.745

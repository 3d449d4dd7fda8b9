# Written by python -m ugmora.draw random --seed 15 --count 10: inside the limits.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 30.2
l_um = 0.695
fingers = 20

[ms1]
model = "sg13_hv_pmos"
w_um = 0.73
l_um = 0.715
fingers = 1

[ms2]
model = "sg13_lv_nmos"
w_um = 0.63
l_um = 0.145

[md]
model = "sg13_hv_nmos"
w_um = 0.32
l_um = 0.92

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.32
wp_um = 0.355
ln_um = 0.92
lp_um = 0.58

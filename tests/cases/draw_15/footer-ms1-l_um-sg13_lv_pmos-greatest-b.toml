# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with ms1.l_um past its greatest limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 42.0
l_um = 0.665
fingers = 28

[ms1]
model = "sg13_lv_pmos"
w_um = 1.62
l_um = 1.005
fingers = 3

[ms2]
model = "sg13_lv_nmos"
w_um = 0.63
l_um = 0.55

[md]
model = "sg13_hv_nmos"
w_um = 0.35
l_um = 0.66

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.35
wp_um = 0.36
ln_um = 0.66
lp_um = 0.48

# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with ms1.l_um past its least limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 18.36
l_um = 0.72
fingers = 12

[ms1]
model = "sg13_lv_pmos"
w_um = 0.87
l_um = 0.125
fingers = 2

[ms2]
model = "sg13_lv_nmos"
w_um = 0.43
l_um = 0.915

[md]
model = "sg13_hv_nmos"
w_um = 0.32
l_um = 0.97

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.32
wp_um = 0.56
ln_um = 0.97
lp_um = 0.7

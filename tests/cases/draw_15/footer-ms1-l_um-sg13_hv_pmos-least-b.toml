# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with ms1.l_um past its least limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 55.58
l_um = 0.655
fingers = 28

[ms1]
model = "sg13_hv_pmos"
w_um = 2.94
l_um = 0.395
fingers = 4

[ms2]
model = "sg13_lv_nmos"
w_um = 0.725
l_um = 0.455

[md]
model = "sg13_hv_nmos"
w_um = 0.31
l_um = 0.62

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.31
wp_um = 0.565
ln_um = 0.62
lp_um = 0.475

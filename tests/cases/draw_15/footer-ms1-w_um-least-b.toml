# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with ms1.w_um past its least limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 7.32
l_um = 0.835
fingers = 24

[ms1]
model = "sg13_lv_pmos"
w_um = 0.145
l_um = 0.415

[ms2]
model = "sg13_lv_nmos"
w_um = 0.585
l_um = 0.205

[md]
model = "sg13_hv_nmos"
w_um = 0.31
l_um = 0.86

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.31
wp_um = 0.62
ln_um = 0.86
lp_um = 0.465

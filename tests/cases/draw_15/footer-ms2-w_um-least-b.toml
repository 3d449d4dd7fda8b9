# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with ms2.w_um past its least limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 57.6
l_um = 0.55
fingers = 32

[ms1]
model = "sg13_lv_pmos"
w_um = 1.21
l_um = 0.56

[ms2]
model = "sg13_lv_nmos"
w_um = 0.145
l_um = 0.9

[md]
model = "sg13_hv_nmos"
w_um = 0.345
l_um = 0.87

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.345
wp_um = 0.56
ln_um = 0.87
lp_um = 0.415

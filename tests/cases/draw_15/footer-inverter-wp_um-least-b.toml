# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with inverter.wp_um past its least limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 36.64
l_um = 0.9
fingers = 32

[ms1]
model = "sg13_lv_pmos"
w_um = 0.88
l_um = 0.725

[ms2]
model = "sg13_lv_nmos"
w_um = 0.255
l_um = 0.4

[md]
model = "sg13_hv_nmos"
w_um = 0.315
l_um = 0.555

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.315
wp_um = 0.295
ln_um = 0.555
lp_um = 0.72

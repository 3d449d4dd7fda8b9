# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with ms2.l_um past its least limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 3.86
l_um = 0.99
fingers = 4

[ms1]
model = "sg13_hv_pmos"
w_um = 0.64
l_um = 0.625
fingers = 2

[ms2]
model = "sg13_lv_nmos"
w_um = 0.65
l_um = 0.125

[md]
model = "sg13_hv_nmos"
w_um = 0.34
l_um = 0.635

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.34
wp_um = 0.5
ln_um = 0.635
lp_um = 0.605

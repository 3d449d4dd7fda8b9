# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with md.w_um past its greatest limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 5.24
l_um = 0.78
fingers = 8

[ms1]
model = "sg13_hv_pmos"
w_um = 1.89
l_um = 0.565
fingers = 3

[ms2]
model = "sg13_lv_nmos"
w_um = 0.21
l_um = 0.69

[md]
model = "sg13_hv_nmos"
w_um = 0.365
l_um = 0.465

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.365
wp_um = 0.39
ln_um = 0.465
lp_um = 0.4

# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with md.w_um past its least limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 7.32
l_um = 0.695
fingers = 12

[ms1]
model = "sg13_hv_pmos"
w_um = 0.325
l_um = 0.8
fingers = 1

[ms2]
model = "sg13_lv_nmos"
w_um = 0.705
l_um = 0.585

[md]
model = "sg13_hv_nmos"
w_um = 0.295
l_um = 0.575

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.295
wp_um = 0.64
ln_um = 0.575
lp_um = 0.62

# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with md.l_um past its least limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 48.96
l_um = 0.77
fingers = 32

[ms1]
model = "sg13_hv_pmos"
w_um = 1.47
l_um = 0.505
fingers = 2

[ms2]
model = "sg13_lv_nmos"
w_um = 0.645
l_um = 0.435

[md]
model = "sg13_hv_nmos"
w_um = 0.36
l_um = 0.445

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.36
wp_um = 0.44
ln_um = 0.445
lp_um = 0.67

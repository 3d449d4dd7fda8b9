# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with inverter.lp_um past its least limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 10.92
l_um = 0.81
fingers = 12

[ms1]
model = "sg13_hv_pmos"
w_um = 1.725
l_um = 0.485
fingers = 3

[ms2]
model = "sg13_lv_nmos"
w_um = 0.765
l_um = 0.445

[md]
model = "sg13_hv_nmos"
w_um = 0.355
l_um = 0.46

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.355
wp_um = 0.385
ln_um = 0.46
lp_um = 0.395

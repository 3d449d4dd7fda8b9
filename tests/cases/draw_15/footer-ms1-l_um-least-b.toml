# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with ms1.l_um past its least limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 10.44
l_um = 0.95
fingers = 8

[ms1]
model = "sg13_lv_pmos"
w_um = 0.89
l_um = 0.125

[ms2]
model = "sg13_lv_nmos"
w_um = 0.275
l_um = 0.325

[md]
model = "sg13_hv_nmos"
w_um = 0.355
l_um = 0.865

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.355
wp_um = 0.595
ln_um = 0.865
lp_um = 0.5

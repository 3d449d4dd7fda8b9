# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with ms.l_um past its greatest limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 27.12
l_um = 1.005
fingers = 24

[ms1]
model = "sg13_hv_pmos"
w_um = 1.83
l_um = 0.6
fingers = 3

[ms2]
model = "sg13_lv_nmos"
w_um = 0.6
l_um = 0.415

[md]
model = "sg13_hv_nmos"
w_um = 0.325
l_um = 0.485

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.325
wp_um = 0.41
ln_um = 0.485
lp_um = 0.72

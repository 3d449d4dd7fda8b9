# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with ms.fingers past its least limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 2.79
l_um = 0.59
fingers = 2

[ms1]
model = "sg13_lv_pmos"
w_um = 0.935
l_um = 0.495

[ms2]
model = "sg13_lv_nmos"
w_um = 0.67
l_um = 0.955

[md]
model = "sg13_hv_nmos"
w_um = 0.335
l_um = 0.865

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.335
wp_um = 0.555
ln_um = 0.865
lp_um = 0.7

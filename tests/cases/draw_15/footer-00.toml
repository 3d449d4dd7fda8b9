# Written by python -m ugmora.draw random --seed 15 --count 10: inside the limits.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 5.2
l_um = 0.485
fingers = 16

[ms1]
model = "sg13_hv_pmos"
w_um = 0.9
l_um = 0.41
fingers = 2

[ms2]
model = "sg13_lv_nmos"
w_um = 0.335
l_um = 0.6

[md]
model = "sg13_hv_nmos"
w_um = 0.315
l_um = 0.52

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.315
wp_um = 0.515
ln_um = 0.52
lp_um = 0.695

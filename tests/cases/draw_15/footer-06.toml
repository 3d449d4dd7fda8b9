# Written by python -m ugmora.draw random --seed 15 --count 10: inside the limits.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 12.08
l_um = 0.795
fingers = 16

[ms1]
model = "sg13_lv_pmos"
w_um = 0.79
l_um = 0.58

[ms2]
model = "sg13_lv_nmos"
w_um = 0.25
l_um = 0.43

[md]
model = "sg13_hv_nmos"
w_um = 0.32
l_um = 0.645

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.32
wp_um = 0.405
ln_um = 0.645
lp_um = 0.6

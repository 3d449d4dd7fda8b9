# Written by python -m ugmora.draw random --seed 15 --count 10: inside the limits.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 9.52
l_um = 0.665
fingers = 16

[ms1]
model = "sg13_lv_pmos"
w_um = 0.745
l_um = 0.585

[ms2]
model = "sg13_lv_nmos"
w_um = 0.505
l_um = 0.63

[md]
model = "sg13_hv_nmos"
w_um = 0.32
l_um = 0.67

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.32
wp_um = 0.445
ln_um = 0.67
lp_um = 0.53

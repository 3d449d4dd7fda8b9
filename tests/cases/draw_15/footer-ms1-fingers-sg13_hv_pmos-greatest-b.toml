# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with ms1.fingers past its greatest limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 24.12
l_um = 0.9
fingers = 12

[ms1]
model = "sg13_hv_pmos"
w_um = 3.8
l_um = 0.55
fingers = 5

[ms2]
model = "sg13_lv_nmos"
w_um = 0.745
l_um = 0.795

[md]
model = "sg13_hv_nmos"
w_um = 0.305
l_um = 0.585

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.305
wp_um = 0.44
ln_um = 0.585
lp_um = 0.505

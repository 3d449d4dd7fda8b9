# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with ms.fingers past its multiple of 4 limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 7.29
l_um = 0.89
fingers = 6

[ms1]
model = "sg13_hv_pmos"
w_um = 0.765
l_um = 0.64
fingers = 1

[ms2]
model = "sg13_lv_nmos"
w_um = 0.405
l_um = 0.67

[md]
model = "sg13_hv_nmos"
w_um = 0.34
l_um = 0.91

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.34
wp_um = 0.565
ln_um = 0.91
lp_um = 0.41

# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with ms1.fingers past its least limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 18.3
l_um = 0.555
fingers = 12

[ms1]
model = "sg13_lv_pmos"
w_um = 0.745
l_um = 0.89
fingers = 0

[ms2]
model = "sg13_lv_nmos"
w_um = 0.7
l_um = 0.215

[md]
model = "sg13_hv_nmos"
w_um = 0.33
l_um = 0.625

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.33
wp_um = 0.58
ln_um = 0.625
lp_um = 0.555

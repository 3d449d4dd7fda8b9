# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with ms.fingers past its multiple of 4 limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 9.42
l_um = 0.59
fingers = 6

[ms1]
model = "sg13_lv_pmos"
w_um = 1.01
l_um = 0.42

[ms2]
model = "sg13_lv_nmos"
w_um = 0.24
l_um = 0.355

[md]
model = "sg13_hv_nmos"
w_um = 0.355
l_um = 0.785

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.355
wp_um = 0.495
ln_um = 0.785
lp_um = 0.56

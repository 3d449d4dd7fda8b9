# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with ms.l_um past its greatest limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 47.04
l_um = 1.005
fingers = 24

[ms1]
model = "sg13_lv_pmos"
w_um = 0.635
l_um = 0.685

[ms2]
model = "sg13_lv_nmos"
w_um = 0.59
l_um = 0.2

[md]
model = "sg13_hv_nmos"
w_um = 0.345
l_um = 0.9

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.345
wp_um = 0.49
ln_um = 0.9
lp_um = 0.685

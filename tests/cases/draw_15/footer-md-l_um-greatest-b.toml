# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with md.l_um past its greatest limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 47.4
l_um = 0.565
fingers = 24

[ms1]
model = "sg13_lv_pmos"
w_um = 0.3
l_um = 0.825
fingers = 1

[ms2]
model = "sg13_lv_nmos"
w_um = 0.655
l_um = 0.86

[md]
model = "sg13_hv_nmos"
w_um = 0.32
l_um = 1.005

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.32
wp_um = 0.365
ln_um = 1.005
lp_um = 0.57

# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with ms2.l_um past its greatest limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 33.0
l_um = 0.855
fingers = 24

[ms1]
model = "sg13_lv_pmos"
w_um = 0.755
l_um = 0.855
fingers = 1

[ms2]
model = "sg13_lv_nmos"
w_um = 0.44
l_um = 1.005

[md]
model = "sg13_hv_nmos"
w_um = 0.355
l_um = 0.49

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.355
wp_um = 0.405
ln_um = 0.49
lp_um = 0.675

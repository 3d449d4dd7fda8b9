# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with ms2.w_um past its least limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 28.0
l_um = 0.785
fingers = 32

[ms1]
model = "sg13_hv_pmos"
w_um = 0.41
l_um = 0.84
fingers = 1

[ms2]
model = "sg13_lv_nmos"
w_um = 0.145
l_um = 0.455

[md]
model = "sg13_hv_nmos"
w_um = 0.315
l_um = 0.6

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.315
wp_um = 0.615
ln_um = 0.6
lp_um = 0.56

# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with ms2.w_um past its greatest limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 24.64
l_um = 0.78
fingers = 32

[ms1]
model = "sg13_hv_pmos"
w_um = 2.14
l_um = 0.5
fingers = 4

[ms2]
model = "sg13_lv_nmos"
w_um = 0.795
l_um = 0.845

[md]
model = "sg13_hv_nmos"
w_um = 0.34
l_um = 0.835

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.34
wp_um = 0.51
ln_um = 0.835
lp_um = 0.47

# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with inverter.wn_um past its equal to md.w_um limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 14.56
l_um = 0.765
fingers = 16

[ms1]
model = "sg13_lv_pmos"
w_um = 0.47
l_um = 0.76

[ms2]
model = "sg13_lv_nmos"
w_um = 0.385
l_um = 0.43

[md]
model = "sg13_hv_nmos"
w_um = 0.36
l_um = 0.76

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.365
wp_um = 0.535
ln_um = 0.76
lp_um = 0.5

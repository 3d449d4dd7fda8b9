# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with inverter.wn_um past its equal to md.w_um limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 1.26
l_um = 0.755
fingers = 4

[ms1]
model = "sg13_hv_pmos"
w_um = 0.36
l_um = 1.0
fingers = 1

[ms2]
model = "sg13_lv_nmos"
w_um = 0.555
l_um = 0.36

[md]
model = "sg13_hv_nmos"
w_um = 0.34
l_um = 0.71

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.345
wp_um = 0.595
ln_um = 0.71
lp_um = 0.745

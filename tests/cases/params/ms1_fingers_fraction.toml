# ms1 finger count that is not a whole number

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 16.0
l_um = 0.45
fingers = 8

[ms1]
model = "sg13_lv_pmos"
w_um = 1.0
l_um = 0.13
fingers = 2.0

[ms2]
model = "sg13_lv_nmos"
w_um = 0.15
l_um = 0.13

[md]
model = "sg13_hv_nmos"
w_um = 0.30
l_um = 0.45

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.30
wp_um = 0.30
ln_um = 0.45
lp_um = 0.40

# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with ms2.w_um past its greatest limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 23.2
l_um = 0.53
fingers = 20

[ms1]
model = "sg13_lv_pmos"
w_um = 1.12
l_um = 0.475

[ms2]
model = "sg13_lv_nmos"
w_um = 0.795
l_um = 0.365

[md]
model = "sg13_hv_nmos"
w_um = 0.3
l_um = 0.745

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.3
wp_um = 0.435
ln_um = 0.745
lp_um = 0.46

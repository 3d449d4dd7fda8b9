# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with inverter.pmos_model past its drawn model limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 34.02
l_um = 0.545
fingers = 28

[ms1]
model = "sg13_lv_pmos"
w_um = 0.4
l_um = 0.815

[ms2]
model = "sg13_lv_nmos"
w_um = 0.59
l_um = 0.245

[md]
model = "sg13_hv_nmos"
w_um = 0.31
l_um = 0.48

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.31
wp_um = 0.52
ln_um = 0.48
lp_um = 0.73

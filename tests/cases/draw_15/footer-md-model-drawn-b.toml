# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with md.model past its drawn model limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 16.12
l_um = 0.555
fingers = 8

[ms1]
model = "sg13_lv_pmos"
w_um = 0.705
l_um = 0.305

[ms2]
model = "sg13_lv_nmos"
w_um = 0.305
l_um = 0.205

[md]
model = "sg13_lv_nmos"
w_um = 0.345
l_um = 0.505

[inverter]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.345
wp_um = 0.325
ln_um = 0.505
lp_um = 0.645

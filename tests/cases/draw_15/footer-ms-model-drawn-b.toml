# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with ms.model past its drawn model limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_lv_nmos"
w_um = 27.68
l_um = 0.99
fingers = 16

[ms1]
model = "sg13_lv_pmos"
w_um = 0.83
l_um = 0.9

[ms2]
model = "sg13_lv_nmos"
w_um = 0.57
l_um = 0.925

[md]
model = "sg13_hv_nmos"
w_um = 0.305
l_um = 0.965

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.305
wp_um = 0.325
ln_um = 0.965
lp_um = 0.565

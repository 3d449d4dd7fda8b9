# Written by python -m ugmora.draw random --seed 15 --count 10: inside the limits.

cell = "ugm_latbit_1"
kit = "ihp-sg13g2"

[write]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.265
wp_um = 0.81
ln_um = 0.535
lp_um = 0.535

[forward]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.6
wp_um = 0.74
ln_um = 0.655
lp_um = 0.655

[keeper]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.175
wp_um = 0.295
ln_um = 0.825
lp_um = 0.825
stack = 1

[output]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.395
wp_um = 0.345
ln_um = 0.255
lp_um = 0.255

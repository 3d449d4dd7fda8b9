# Written by python -m ugmora.draw random --seed 15 --count 10: inside the limits.

cell = "ugm_latbit_1"
kit = "ihp-sg13g2"

[write]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.34
wp_um = 0.805
ln_um = 0.97
lp_um = 0.97

[forward]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.585
wp_um = 0.53
ln_um = 0.425
lp_um = 0.425

[keeper]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.155
wp_um = 0.385
ln_um = 0.15
lp_um = 0.15
stack = 1

[output]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.625
wp_um = 0.32
ln_um = 0.315
lp_um = 0.315

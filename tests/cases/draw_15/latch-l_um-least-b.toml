# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with output.ln_um past its least limit.

cell = "ugm_latbit_1"
kit = "ihp-sg13g2"

[write]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.47
wp_um = 0.325
ln_um = 0.62
lp_um = 0.62

[forward]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.29
wp_um = 0.965
ln_um = 0.425
lp_um = 0.425

[keeper]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.31
wp_um = 0.595
ln_um = 0.35
lp_um = 0.35
stack = 1

[output]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.315
wp_um = 0.905
ln_um = 0.125
lp_um = 0.125

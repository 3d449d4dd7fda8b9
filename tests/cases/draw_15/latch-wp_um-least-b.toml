# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with output.wp_um past its least limit.

cell = "ugm_latbit_1"
kit = "ihp-sg13g2"

[write]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.195
wp_um = 0.195
ln_um = 0.225
lp_um = 0.225

[forward]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.53
wp_um = 0.25
ln_um = 0.455
lp_um = 0.455

[keeper]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.3
wp_um = 0.23
ln_um = 0.94
lp_um = 0.94
stack = 1

[output]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.17
wp_um = 0.145
ln_um = 0.83
lp_um = 0.83

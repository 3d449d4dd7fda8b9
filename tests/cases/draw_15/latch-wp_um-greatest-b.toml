# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with output.wp_um past its greatest limit.

cell = "ugm_latbit_1"
kit = "ihp-sg13g2"

[write]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.31
wp_um = 0.715
ln_um = 0.135
lp_um = 0.135

[forward]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.295
wp_um = 0.76
ln_um = 0.365
lp_um = 0.365

[keeper]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.32
wp_um = 0.97
ln_um = 0.93
lp_um = 0.93
stack = 1

[output]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.375
wp_um = 0.98
ln_um = 0.345
lp_um = 0.345

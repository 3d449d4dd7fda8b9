# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with forward.lp_um past its equal to ln_um limit.

cell = "ugm_latbit_1"
kit = "ihp-sg13g2"

[write]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.325
wp_um = 0.45
ln_um = 0.845
lp_um = 0.845

[forward]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.43
wp_um = 0.795
ln_um = 0.915
lp_um = 0.92

[keeper]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.2
wp_um = 0.18
ln_um = 0.305
lp_um = 0.305
stack = 3

[output]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.15
wp_um = 0.195
ln_um = 0.62
lp_um = 0.62

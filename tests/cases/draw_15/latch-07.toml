# Written by python -m ugmora.draw random --seed 15 --count 10: inside the limits.

cell = "ugm_latbit_1"
kit = "ihp-sg13g2"

[write]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.42
wp_um = 0.845
ln_um = 0.575
lp_um = 0.575

[forward]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.53
wp_um = 0.735
ln_um = 0.74
lp_um = 0.74

[keeper]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.57
wp_um = 0.72
ln_um = 0.76
lp_um = 0.76
stack = 3

[output]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.285
wp_um = 0.79
ln_um = 0.38
lp_um = 0.38

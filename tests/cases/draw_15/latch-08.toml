# Written by python -m ugmora.draw random --seed 15 --count 10: inside the limits.

cell = "ugm_latbit_1"
kit = "ihp-sg13g2"

[write]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.465
wp_um = 0.51
ln_um = 0.29
lp_um = 0.29

[forward]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.5
wp_um = 0.54
ln_um = 0.515
lp_um = 0.515

[keeper]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.385
wp_um = 0.735
ln_um = 0.54
lp_um = 0.54
stack = 1

[output]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.47
wp_um = 0.465
ln_um = 0.91
lp_um = 0.91

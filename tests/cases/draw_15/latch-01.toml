# Written by python -m ugmora.draw random --seed 15 --count 10: inside the limits.

cell = "ugm_latbit_1"
kit = "ihp-sg13g2"

[write]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.54
wp_um = 0.815
ln_um = 0.42
lp_um = 0.42

[forward]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.16
wp_um = 0.37
ln_um = 0.95
lp_um = 0.95

[keeper]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.535
wp_um = 0.475
ln_um = 0.26
lp_um = 0.26
stack = 4

[output]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.605
wp_um = 0.395
ln_um = 0.4
lp_um = 0.4

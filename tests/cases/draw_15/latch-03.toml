# Written by python -m ugmora.draw random --seed 15 --count 10: inside the limits.

cell = "ugm_latbit_1"
kit = "ihp-sg13g2"

[write]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.395
wp_um = 0.35
ln_um = 0.26
lp_um = 0.26

[forward]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.18
wp_um = 0.82
ln_um = 0.215
lp_um = 0.215

[keeper]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.255
wp_um = 0.455
ln_um = 0.865
lp_um = 0.865
stack = 2

[output]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.52
wp_um = 0.81
ln_um = 0.48
lp_um = 0.48

# Written by python -m ugmora.draw random --seed 15 --count 10: inside the limits.

cell = "ugm_latbit_1"
kit = "ihp-sg13g2"

[write]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.44
wp_um = 0.22
ln_um = 0.95
lp_um = 0.95

[forward]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.57
wp_um = 0.575
ln_um = 0.75
lp_um = 0.75

[keeper]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.535
wp_um = 0.36
ln_um = 0.89
lp_um = 0.89
stack = 4

[output]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.405
wp_um = 0.615
ln_um = 0.435
lp_um = 0.435

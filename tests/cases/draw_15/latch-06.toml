# Written by python -m ugmora.draw random --seed 15 --count 10: inside the limits.

cell = "ugm_latbit_1"
kit = "ihp-sg13g2"

[write]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.285
wp_um = 0.665
ln_um = 0.215
lp_um = 0.215

[forward]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.35
wp_um = 0.245
ln_um = 0.395
lp_um = 0.395

[keeper]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.375
wp_um = 0.425
ln_um = 0.68
lp_um = 0.68
stack = 2

[output]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.615
wp_um = 0.635
ln_um = 0.185
lp_um = 0.185

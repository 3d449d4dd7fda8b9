# Written by python -m ugmora.draw random --seed 15 --count 10: inside the limits.

cell = "ugm_latbit_1"
kit = "ihp-sg13g2"

[write]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.265
wp_um = 0.455
ln_um = 1.0
lp_um = 1.0

[forward]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.52
wp_um = 0.525
ln_um = 0.295
lp_um = 0.295

[keeper]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.235
wp_um = 0.87
ln_um = 0.68
lp_um = 0.68
stack = 2

[output]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.305
wp_um = 0.175
ln_um = 0.745
lp_um = 0.745

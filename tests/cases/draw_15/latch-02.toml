# Written by python -m ugmora.draw random --seed 15 --count 10: inside the limits.

cell = "ugm_latbit_1"
kit = "ihp-sg13g2"

[write]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.49
wp_um = 0.485
ln_um = 0.135
lp_um = 0.135

[forward]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.205
wp_um = 0.86
ln_um = 0.315
lp_um = 0.315

[keeper]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.49
wp_um = 0.9
ln_um = 0.545
lp_um = 0.545
stack = 3

[output]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.49
wp_um = 0.415
ln_um = 0.295
lp_um = 0.295

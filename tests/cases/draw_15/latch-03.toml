# Written by python -m ugmora.draw random --seed 15 --count 10: inside the limits.

cell = "ugm_latbit_1"
kit = "ihp-sg13g2"

[write]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.62
wp_um = 0.215
ln_um = 0.985
lp_um = 0.985

[forward]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.545
wp_um = 0.595
ln_um = 0.76
lp_um = 0.76

[keeper]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.26
wp_um = 0.4
ln_um = 0.345
lp_um = 0.345
stack = 3

[output]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.215
wp_um = 0.525
ln_um = 0.27
lp_um = 0.27

# Written by python -m ugmora.draw random --seed 15 --count 10: inside the limits.

cell = "ugm_latbit_1"
kit = "ihp-sg13g2"

[write]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.34
wp_um = 0.475
ln_um = 0.305
lp_um = 0.305

[forward]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.225
wp_um = 0.53
ln_um = 0.855
lp_um = 0.855

[keeper]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.545
wp_um = 0.835
ln_um = 0.485
lp_um = 0.485
stack = 4

[output]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.46
wp_um = 0.61
ln_um = 0.43
lp_um = 0.43

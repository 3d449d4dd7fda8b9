# Written by python -m ugmora.draw random --seed 15 --count 10: inside the limits.

cell = "ugm_latbit_1"
kit = "ihp-sg13g2"

[write]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.43
wp_um = 0.6
ln_um = 0.92
lp_um = 0.92

[forward]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.335
wp_um = 0.875
ln_um = 0.45
lp_um = 0.45

[keeper]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.195
wp_um = 0.625
ln_um = 0.55
lp_um = 0.55
stack = 3

[output]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.41
wp_um = 0.735
ln_um = 0.67
lp_um = 0.67

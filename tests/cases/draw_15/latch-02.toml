# Written by python -m ugmora.draw random --seed 15 --count 10: inside the limits.

cell = "ugm_latbit_1"
kit = "ihp-sg13g2"

[write]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.31
wp_um = 0.715
ln_um = 0.44
lp_um = 0.44

[forward]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.63
wp_um = 0.655
ln_um = 0.31
lp_um = 0.31

[keeper]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.55
wp_um = 0.24
ln_um = 0.49
lp_um = 0.49
stack = 2

[output]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.485
wp_um = 0.635
ln_um = 0.925
lp_um = 0.925

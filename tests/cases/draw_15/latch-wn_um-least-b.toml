# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with output.wn_um past its least limit.

cell = "ugm_latbit_1"
kit = "ihp-sg13g2"

[write]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.24
wp_um = 0.42
ln_um = 0.23
lp_um = 0.23

[forward]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.35
wp_um = 0.945
ln_um = 0.92
lp_um = 0.92

[keeper]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.4
wp_um = 0.2
ln_um = 0.56
lp_um = 0.56
stack = 1

[output]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.145
wp_um = 0.765
ln_um = 0.35
lp_um = 0.35

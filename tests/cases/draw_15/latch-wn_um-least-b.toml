# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with output.wn_um past its least limit.

cell = "ugm_latbit_1"
kit = "ihp-sg13g2"

[write]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.29
wp_um = 0.155
ln_um = 0.505
lp_um = 0.505

[forward]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.39
wp_um = 0.44
ln_um = 0.6
lp_um = 0.6

[keeper]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.385
wp_um = 0.96
ln_um = 0.645
lp_um = 0.645
stack = 2

[output]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.145
wp_um = 0.16
ln_um = 0.455
lp_um = 0.455

# Written by python -m ugmora.draw random --seed 15 --count 10: inside the limits.

cell = "ugm_latbit_1"
kit = "ihp-sg13g2"

[write]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.48
wp_um = 0.8
ln_um = 0.46
lp_um = 0.46

[forward]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.43
wp_um = 0.79
ln_um = 0.19
lp_um = 0.19

[keeper]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.24
wp_um = 0.155
ln_um = 0.165
lp_um = 0.165
stack = 2

[output]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.43
wp_um = 0.765
ln_um = 0.875
lp_um = 0.875

# Written by python -m ugmora.draw random --seed 15 --count 10: inside the limits.

cell = "ugm_latbit_1"
kit = "ihp-sg13g2"

[write]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.56
wp_um = 0.39
ln_um = 0.855
lp_um = 0.855

[forward]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.255
wp_um = 0.795
ln_um = 0.535
lp_um = 0.535

[keeper]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.565
wp_um = 0.225
ln_um = 0.195
lp_um = 0.195
stack = 4

[output]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.22
wp_um = 0.37
ln_um = 0.665
lp_um = 0.665

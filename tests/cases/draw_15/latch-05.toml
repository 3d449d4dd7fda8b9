# Written by python -m ugmora.draw random --seed 15 --count 10: inside the limits.

cell = "ugm_latbit_1"
kit = "ihp-sg13g2"

[write]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.52
wp_um = 0.91
ln_um = 0.83
lp_um = 0.83

[forward]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.195
wp_um = 0.89
ln_um = 0.765
lp_um = 0.765

[keeper]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.3
wp_um = 0.755
ln_um = 0.715
lp_um = 0.715
stack = 4

[output]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.295
wp_um = 0.44
ln_um = 0.535
lp_um = 0.535

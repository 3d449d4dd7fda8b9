# Written by python -m ugmora.draw random --seed 15 --count 10: the default set with write.wp_um at its joint width limit.

cell = "ugm_latbit_1"
kit = "ihp-sg13g2"

[write]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.4
wp_um = 0.895
ln_um = 0.13
lp_um = 0.13

[forward]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.4
wp_um = 0.55
ln_um = 0.13
lp_um = 0.13

[keeper]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.15
wp_um = 0.15
ln_um = 0.13
lp_um = 0.13
stack = 2

[output]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.55
wp_um = 0.8
ln_um = 0.13
lp_um = 0.13

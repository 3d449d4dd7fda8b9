# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with write.wp_um past its joint width limit.

cell = "ugm_latbit_1"
kit = "ihp-sg13g2"

[write]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.27
wp_um = 0.83
ln_um = 0.67
lp_um = 0.67

[forward]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.62
wp_um = 0.43
ln_um = 0.205
lp_um = 0.205

[keeper]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.235
wp_um = 0.315
ln_um = 0.67
lp_um = 0.67
stack = 2

[output]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.585
wp_um = 0.7
ln_um = 0.405
lp_um = 0.405

# Written by python -m ugmora.draw random --seed 15 --count 10: inside the limits.

cell = "ugm_latbit_1"
kit = "ihp-sg13g2"

[write]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.585
wp_um = 0.365
ln_um = 0.31
lp_um = 0.31

[forward]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.545
wp_um = 0.645
ln_um = 0.775
lp_um = 0.775

[keeper]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.61
wp_um = 0.43
ln_um = 0.435
lp_um = 0.435
stack = 1

[output]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.36
wp_um = 0.78
ln_um = 0.675
lp_um = 0.675

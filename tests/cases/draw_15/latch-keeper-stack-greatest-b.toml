# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with keeper.stack past its greatest limit.

cell = "ugm_latbit_1"
kit = "ihp-sg13g2"

[write]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.44
wp_um = 0.68
ln_um = 0.145
lp_um = 0.145

[forward]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.46
wp_um = 0.465
ln_um = 0.215
lp_um = 0.215

[keeper]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.26
wp_um = 0.22
ln_um = 0.13
lp_um = 0.13
stack = 5

[output]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.435
wp_um = 0.745
ln_um = 0.31
lp_um = 0.31

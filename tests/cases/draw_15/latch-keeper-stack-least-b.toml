# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with keeper.stack past its least limit.

cell = "ugm_latbit_1"
kit = "ihp-sg13g2"

[write]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.28
wp_um = 0.66
ln_um = 0.36
lp_um = 0.36

[forward]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.25
wp_um = 0.415
ln_um = 0.855
lp_um = 0.855

[keeper]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.565
wp_um = 0.51
ln_um = 0.295
lp_um = 0.295
stack = 0

[output]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.42
wp_um = 0.545
ln_um = 0.555
lp_um = 0.555

# Written by python -m ugmora.draw random --seed 15 --count 10: inside the limits.

cell = "ugm_latbit_1"
kit = "ihp-sg13g2"

[write]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.585
wp_um = 0.48
ln_um = 0.415
lp_um = 0.415

[forward]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.555
wp_um = 0.765
ln_um = 0.845
lp_um = 0.845

[keeper]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.42
wp_um = 0.39
ln_um = 0.975
lp_um = 0.975
stack = 2

[output]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.355
wp_um = 0.43
ln_um = 0.715
lp_um = 0.715

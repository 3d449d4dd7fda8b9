# Written by python -m ugmora.draw random --seed 15 --count 10: inside the limits.

cell = "ugm_latbit_1"
kit = "ihp-sg13g2"

[write]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.345
wp_um = 0.63
ln_um = 0.32
lp_um = 0.32

[forward]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.495
wp_um = 0.785
ln_um = 0.555
lp_um = 0.555

[keeper]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.42
wp_um = 0.495
ln_um = 0.935
lp_um = 0.935
stack = 4

[output]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.26
wp_um = 0.545
ln_um = 0.805
lp_um = 0.805

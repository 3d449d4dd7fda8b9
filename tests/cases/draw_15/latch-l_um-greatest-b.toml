# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with output.ln_um past its greatest limit.

cell = "ugm_latbit_1"
kit = "ihp-sg13g2"

[write]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.46
wp_um = 0.8
ln_um = 0.64
lp_um = 0.64

[forward]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.345
wp_um = 0.5
ln_um = 0.995
lp_um = 0.995

[keeper]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.38
wp_um = 0.48
ln_um = 0.215
lp_um = 0.215
stack = 4

[output]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.425
wp_um = 0.955
ln_um = 1.005
lp_um = 1.005

# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with output.wn_um past its greatest limit.

cell = "ugm_latbit_1"
kit = "ihp-sg13g2"

[write]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.215
wp_um = 0.865
ln_um = 0.31
lp_um = 0.31

[forward]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.39
wp_um = 0.555
ln_um = 0.165
lp_um = 0.165

[keeper]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.3
wp_um = 0.175
ln_um = 0.9
lp_um = 0.9
stack = 1

[output]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.635
wp_um = 0.805
ln_um = 0.145
lp_um = 0.145

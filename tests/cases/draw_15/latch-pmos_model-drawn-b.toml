# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with write.pmos_model past its drawn model limit.

cell = "ugm_latbit_1"
kit = "ihp-sg13g2"

[write]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.48
wp_um = 0.3
ln_um = 0.775
lp_um = 0.775

[forward]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.46
wp_um = 0.64
ln_um = 0.28
lp_um = 0.28

[keeper]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.29
wp_um = 0.385
ln_um = 0.88
lp_um = 0.88
stack = 4

[output]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.44
wp_um = 0.79
ln_um = 0.765
lp_um = 0.765

# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with write.nmos_model past its drawn model limit.

cell = "ugm_latbit_1"
kit = "ihp-sg13g2"

[write]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.49
wp_um = 0.39
ln_um = 0.505
lp_um = 0.505

[forward]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.21
wp_um = 0.25
ln_um = 0.785
lp_um = 0.785

[keeper]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.365
wp_um = 0.325
ln_um = 0.76
lp_um = 0.76
stack = 3

[output]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.5
wp_um = 0.845
ln_um = 0.675
lp_um = 0.675

# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with md.model past its drawn model limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 40.44
l_um = 0.56
fingers = 24

[ms1]
model = "sg13_lv_pmos"
w_um = 1.98
l_um = 0.805
fingers = 4

[ms2]
model = "sg13_lv_nmos"
w_um = 0.545
l_um = 0.695

[md]
model = "sg13_lv_nmos"
w_um = 0.32
l_um = 0.59

[inverter]
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.32
wp_um = 0.3
ln_um = 0.59
lp_um = 0.635

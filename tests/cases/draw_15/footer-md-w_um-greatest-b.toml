# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with md.w_um past its greatest limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 28.0
l_um = 0.73
fingers = 28

[ms1]
model = "sg13_lv_pmos"
w_um = 1.095
l_um = 0.445

[ms2]
model = "sg13_lv_nmos"
w_um = 0.18
l_um = 0.705

[md]
model = "sg13_hv_nmos"
w_um = 0.365
l_um = 0.705

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.365
wp_um = 0.405
ln_um = 0.705
lp_um = 0.42

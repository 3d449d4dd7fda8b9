# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with inverter.wp_um past its greatest limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 32.16
l_um = 0.555
fingers = 16

[ms1]
model = "sg13_hv_pmos"
w_um = 2.78
l_um = 0.62
fingers = 4

[ms2]
model = "sg13_lv_nmos"
w_um = 0.375
l_um = 0.38

[md]
model = "sg13_hv_nmos"
w_um = 0.305
l_um = 0.515

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.305
wp_um = 0.655
ln_um = 0.515
lp_um = 0.635

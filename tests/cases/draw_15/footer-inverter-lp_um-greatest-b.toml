# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with inverter.lp_um past its greatest limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 5.02
l_um = 0.835
fingers = 4

[ms1]
model = "sg13_lv_pmos"
w_um = 0.765
l_um = 0.555
fingers = 1

[ms2]
model = "sg13_lv_nmos"
w_um = 0.365
l_um = 0.955

[md]
model = "sg13_hv_nmos"
w_um = 0.355
l_um = 0.68

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.355
wp_um = 0.335
ln_um = 0.68
lp_um = 0.775

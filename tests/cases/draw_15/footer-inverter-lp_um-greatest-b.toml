# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with inverter.lp_um past its greatest limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 63.52
l_um = 0.775
fingers = 32

[ms1]
model = "sg13_lv_pmos"
w_um = 0.455
l_um = 0.32

[ms2]
model = "sg13_lv_nmos"
w_um = 0.765
l_um = 0.79

[md]
model = "sg13_hv_nmos"
w_um = 0.305
l_um = 0.865

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.305
wp_um = 0.455
ln_um = 0.865
lp_um = 0.775

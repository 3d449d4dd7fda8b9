# Written by python -m ugmora.draw random --seed 15 --count 10: a set drawn inside with ms.fingers past its greatest limit.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 40.32
l_um = 0.96
fingers = 36

[ms1]
model = "sg13_lv_pmos"
w_um = 0.635
l_um = 0.58

[ms2]
model = "sg13_lv_nmos"
w_um = 0.585
l_um = 0.61

[md]
model = "sg13_hv_nmos"
w_um = 0.325
l_um = 0.875

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.325
wp_um = 0.51
ln_um = 0.875
lp_um = 0.46

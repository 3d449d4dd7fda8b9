# Written by python -m ugmora.draw random --seed 15 --count 10: inside the limits.

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]
model = "sg13_hv_nmos"
w_um = 21.92
l_um = 0.995
fingers = 32

[ms1]
model = "sg13_lv_pmos"
w_um = 0.275
l_um = 0.275

[ms2]
model = "sg13_lv_nmos"
w_um = 0.655
l_um = 0.19

[md]
model = "sg13_hv_nmos"
w_um = 0.305
l_um = 0.745

[inverter]
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.305
wp_um = 0.485
ln_um = 0.745
lp_um = 0.655

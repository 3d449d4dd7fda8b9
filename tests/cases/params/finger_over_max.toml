# MS fingers one step longer than the greatest finger W

cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms]            # main sleep switch, VVSS to VSS
model = "sg13_hv_nmos"
w_um = 16.96
l_um = 0.45
fingers = 8     # even: half the fingers in each row of the double-height cell

[ms1]           # pulls GS up while SLEEP is low
model = "sg13_lv_pmos"
w_um = 1.0
l_um = 0.13

[ms2]           # passes GS down to X while SLEEP is high
model = "sg13_lv_nmos"
w_um = 0.15
l_um = 0.13

[md]            # MD1 and MD2 share one width and length
model = "sg13_hv_nmos"
w_um = 0.30
l_um = 0.45

[inverter]      # drowsy inverter, always on
nmos_model = "sg13_hv_nmos"
pmos_model = "sg13_hv_pmos"
wn_um = 0.30
wp_um = 0.30
ln_um = 0.45
lp_um = 0.40

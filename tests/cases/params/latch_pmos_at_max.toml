# write PMOS at the greatest PMOS W, every NMOS at 0.37 um

cell = "ugm_latbit_1"
kit = "ihp-sg13g2"

[write]         # transmission gate from D to S, NMOS on GATE and PMOS on GATE_N
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.37
wp_um = 0.975
ln_um = 0.13
lp_um = 0.13

[forward]       # storage inverter S to SN, NMOS source on VVSS
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.37
wp_um = 0.55
ln_um = 0.13
lp_um = 0.13

[keeper]        # weak feedback inverter SN to S, NMOS source on VVSS; the write gate overrides it
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.37
wp_um = 0.15
ln_um = 0.13
lp_um = 0.13
stack = 2       # devices in series on each side, weaker than one and leaking less than a long one

[output]        # output inverter SN to Q, NMOS source on VVSS
nmos_model = "sg13_lv_nmos"
pmos_model = "sg13_lv_pmos"
wn_um = 0.37
wp_um = 0.80
ln_um = 0.13
lp_um = 0.13

# TOML broken mid-file
cell = "ugm_tmfooter_hv_1"
kit = "ihp-sg13g2"

[ms
model = sg13_hv_nmos
w_um = 16.0

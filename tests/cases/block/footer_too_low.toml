# Retention latch array of the routed block

design = "ugm_latch_array"
kit = "ihp-sg13g2"
bit_cell = "ugm_latbit_1"
footer = "ugm_tmfooter_hv_1"
read_stage = "sg13g2_nand2_1"   # first read stage on every Q, select low in standby

words = 16
bits = 8
section_bits = 2                 # bit slices of every word in one section: K cells switch on a write
section_cells_max = 32           # N that the footer is sized for

[floorplan]
# core of 209 sites by 26 rows, 20.16 um and 18.90 um inside the die
die_um = [0.0, 0.0, 140.64, 136.08]
core_um = [20.16, 18.90, 120.48, 117.18]

# widths of the bit cell and the read stage, which the floorplan checks against their LEF, and the
# pitch of the bit slices in sites; each read stage is fixed two sites to the right of its bit cell,
# and the sites left between bit cells hold the read multiplexer
bit_cell_sites = 9
read_stage_sites = 4
slice_sites = 19

# footer columns: the first site of each section from the core's left edge, and the footers' rows.
# Each section is placed around its footer, with half of its words below and half above it, and
# the third footer stands under the VDD stripe of the power grid.
[[floorplan.column]]
site = 20
rows = [6]

[[floorplan.column]]
site = 60
rows = [12]

[[floorplan.column]]
site = 100
rows = [12]

[[floorplan.column]]
site = 140
rows = [12]

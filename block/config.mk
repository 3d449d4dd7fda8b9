# ugm_latch_array: OpenROAD-flow-scripts design on ihp-sg13g2
# UGM_ROOT is the project's root; the project's Makefile sets it.

export DESIGN_NAME = ugm_latch_array
export DESIGN_NICKNAME = ugm_latch_array
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(UGM_ROOT)/block/ugm_latch_array.v
export SDC_FILE = $(UGM_ROOT)/block/constraint.sdc

# the library's row cells as committed, drawn from the default parameter sets
export ADDITIONAL_LEFS = $(UGM_ROOT)/cells/ugm_tmfooter_hv_1/ugm_tmfooter_hv_1.lef \
                         $(UGM_ROOT)/cells/ugm_latbit_1/ugm_latbit_1.lef
export ADDITIONAL_TYP_LIBS = $(UGM_ROOT)/lib/ugmora_tt_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(UGM_ROOT)/lib/ugmora_ss_1p08V_125C.lib
export ADDITIONAL_GDS = $(UGM_ROOT)/build/gds/ugm_tmfooter_hv_1.gds \
                        $(UGM_ROOT)/build/gds/ugm_latbit_1.gds

# die and core from the block's parameter set
include $(UGM_ROOT)/block/floorplan.mk

export PRE_FLOORPLAN_TCL = $(UGM_ROOT)/block/dont_touch.tcl
export POST_FLOORPLAN_TCL = $(UGM_ROOT)/block/floorplan.tcl
export POST_PDN_TCL = $(UGM_ROOT)/block/pdn_check.tcl
export PRE_GLOBAL_ROUTE_TCL = $(UGM_ROOT)/block/vvss_rule.tcl

export PLACE_DENSITY = 0.60

# One free site each side of every placed kit cell leaves the detailed router room at the pins; it
# cut detailed routing from 6.2 to 4.2 minutes in one pair of 2-core runs.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# The clock tree is built from CLK alone. Traced through the write decoder, the word enables reach
# the latch enables of dont_touch bit cells, and CTS stops with ODB-0370 when it tries to buffer them
# or to balance their latency.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets CLK
export TNS_END_PERCENT = 100

# Decap cells break M1.b in the kit's deck, so fill with fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Timing-driven global placement stops with RSZ-3006 when it tries to buffer a net whose loads are
# dont_touch bit cells (the D and enable lines), so placement is wirelength-driven.
export GPL_TIMING_DRIVEN = 0

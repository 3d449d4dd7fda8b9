# Tiny floorplan for the floorplan and power-grid script tests
# UGM_CASE is the folder that holds the copied scripts and their places.tcl.
read_lef $::env(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_tech.lef
read_lef $::env(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef
read_lef $::env(UGM_ROOT)/cells/ugm_tmfooter_hv_1/ugm_tmfooter_hv_1.lef
read_lef $::env(UGM_ROOT)/cells/ugm_latbit_1/ugm_latbit_1.lef
read_verilog $::env(UGM_ROOT)/tests/cases/floorplan/tiny.v
link_design tiny
initialize_floorplan -die_area {0 0 100.8 98.28} -core_area {20.16 18.9 80.64 79.38} -site CoreSite
source $::env(UGM_CASE)/floorplan.tcl
if {[info exists ::env(UGM_PDN)]} {
  source $::env(FLOW_HOME)/platforms/ihp-sg13g2/pdn.tcl
  pdngen
  source $::env(UGM_CASE)/pdn_check.tcl
}
puts "tiny: done"

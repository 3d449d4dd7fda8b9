* a latch bit whose storage nodes have other names
.subckt ugm_latbit_1 D GATE GATE_N Q VVSS VDD VSS
X0 D GATE a VSS sg13_lv_nmos w=0.4u l=0.13u
X1 VVSS a b VSS sg13_lv_nmos w=0.4u l=0.13u
X2 VDD a b VDD sg13_lv_pmos w=0.55u l=0.13u
X3 VVSS b Q VSS sg13_lv_nmos w=0.55u l=0.13u
X4 VDD b Q VDD sg13_lv_pmos w=0.8u l=0.13u
.ends
.subckt ugm_tmfooter_hv_1 SLEEP DROWSY VVSS VDD VSS
X0 VVSS gs VSS VSS sg13_hv_nmos w=2u l=0.45u
.ends

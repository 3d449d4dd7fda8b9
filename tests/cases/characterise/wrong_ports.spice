* ugm_latbit_1 with its enable pair swapped in the header
.subckt ugm_latbit_1 D GATE_N GATE Q VVSS VDD VSS
X5 D GATE s VSS sg13_lv_nmos ad=0.136p pd=1.48u as=73.25f ps=0.81u w=0.4u l=0.13u pre_layout=0
.ends ugm_latbit_1

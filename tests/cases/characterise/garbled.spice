* ugm_latbit_1, cut off part way through a write
.subckt ugm_latbit_1 D GATE GATE_N Q VVSS VDD VSS
X0 s sn kp1 VDD sg13_lv_pmos ad=0.14125p pd=1.21u as=13.5f ps=0.33u w=0.15u l=0.13u pre_layout=0
X1 kp1 sn VDD VDD sg13_lv_pm

* ugm_latbit_1 with wiring only
.subckt ugm_latbit_1 D GATE GATE_N Q VVSS VDD VSS
Cw0 D GATE 6.759e-17
.ends ugm_latbit_1

* ugm_latbit_1 with a device of another kit
.subckt ugm_latbit_1 D GATE GATE_N Q VVSS VDD VSS
X5 D GATE s VSS nokit_nmos w=0.4u l=0.13u
.ends ugm_latbit_1

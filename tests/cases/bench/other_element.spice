* a bit with an ideal switch in it
.subckt ugm_latbit_1 D GATE GATE_N Q VVSS VDD VSS
X0 D GATE s VSS sg13_lv_nmos w=0.4u l=0.13u
X1 VVSS s sn VSS sg13_lv_nmos w=0.4u l=0.13u
S1 s sn GATE 0 sw
Cw0 D s 2.7554e-16
.ends

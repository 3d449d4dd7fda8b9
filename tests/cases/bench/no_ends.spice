* a footer cut short
.subckt ugm_tmfooter_hv_1 SLEEP DROWSY VVSS VDD VSS
X0 VVSS gs VSS VSS sg13_hv_nmos w=2u l=0.45u

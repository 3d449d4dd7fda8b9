// Two row cells for the floorplan script tests
module tiny (SLEEP, DROWSY, D, GATE, GATE_N, Q);
  input SLEEP;
  input DROWSY;
  input D;
  input GATE;
  input GATE_N;
  output Q;
  wire vvss_0;
  ugm_tmfooter_hv_1 footer_0 (.SLEEP(SLEEP), .DROWSY(DROWSY), .VVSS(vvss_0));
  ugm_latbit_1 bit_w0_b0 (.D(D), .GATE(GATE), .GATE_N(GATE_N), .Q(Q), .VVSS(vvss_0));
endmodule

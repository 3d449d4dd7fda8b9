/* a gate loop that SLEEP or a high CLK holds still */

module loop_held(CLK, SLEEP, DROWSY, DOUT);
  input CLK;
  input SLEEP;
  input DROWSY;
  output DOUT;
  wire a, b;
  wire q, rd_n, gate;
  wire vvss_0;

  sg13g2_nor3_1 loop_0 (.A(SLEEP), .B(CLK), .C(a), .Y(b));
  sg13g2_inv_1 loop_1 (.A(b), .Y(a));

  sg13g2_nor2b_1 word_0 (.A(DROWSY), .B_N(SLEEP), .Y(gate));
  ugm_latbit_1 bit_w0_b0 (.D(a), .GATE(gate), .GATE_N(a), .Q(q), .VVSS(vvss_0));
  ugm_tmfooter_hv_1 footer_0 (.SLEEP(SLEEP), .DROWSY(DROWSY), .VVSS(vvss_0));
  sg13g2_nand2_1 read_w0_b0 (.A(q), .B(b), .Y(rd_n));
  sg13g2_inv_1 out_0 (.A(rd_n), .Y(DOUT));
endmodule

/* a gate loop that SLEEP holds still */

module loop_held(SLEEP, DROWSY, DOUT);
  input SLEEP;
  input DROWSY;
  output DOUT;
  wire a, b;
  wire q, rd_n;
  wire vvss_0;

  sg13g2_nor2_1 loop_0 (.A(SLEEP), .B(a), .Y(b));
  sg13g2_inv_1 loop_1 (.A(b), .Y(a));

  ugm_latbit_1 bit_w0_b0 (.D(a), .GATE(b), .GATE_N(a), .Q(q), .VVSS(vvss_0));
  ugm_tmfooter_hv_1 footer_0 (.SLEEP(SLEEP), .DROWSY(DROWSY), .VVSS(vvss_0));
  sg13g2_nand2_1 read_w0_b0 (.A(q), .B(b), .Y(rd_n));
  sg13g2_inv_1 out_0 (.A(rd_n), .Y(DOUT));
endmodule

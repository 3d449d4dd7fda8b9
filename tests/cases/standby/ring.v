/* a ring of three inverters */

module ring(SLEEP, DOUT);
  input SLEEP;
  output DOUT;
  wire a, b, c;
  wire q, rd_n;

  sg13g2_inv_1 ring_0 (.A(a), .Y(b));
  sg13g2_inv_1 ring_1 (.A(b), .Y(c));
  sg13g2_inv_1 ring_2 (.A(c), .Y(a));

  ugm_latbit_1 bit_w0_b0 (.D(SLEEP), .GATE(1'b0), .GATE_N(1'b1), .Q(q), .VVSS());
  sg13g2_nor2_1 rsel_0 (.A(SLEEP), .B(a), .Y(rsel));
  sg13g2_nand2_1 read_w0_b0 (.A(q), .B(rsel), .Y(rd_n));
  sg13g2_inv_1 out_0 (.A(rd_n), .Y(DOUT));
endmodule

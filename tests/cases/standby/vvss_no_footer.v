/* the footer on a switched ground of its own, away from the bit cells */

(* top = 1 *)
module ugm_latch_array(CLK, WE, WA, RA, DIN, DOUT, SLEEP, DROWSY);
  input CLK;
  wire CLK;
  input WE;
  input WA;
  input RA;
  (* src = "ugm_latch_array.v:7.15-7.18" *)
  input [1:0] DIN;
  wire [1:0] DIN;
  output [1:0] DOUT;
  wire [1:0] DOUT;
  input SLEEP;
  input DROWSY;
  wire we_q;
  wire wa_q;
  wire \din_q[0] ;
  wire \din_q[1] ;
  wire \d[0] ;
  wire \d[1] ;
  wire wen;
  wire awake;
  wire [1:0] enable_n;
  wire [1:0] close;
  wire [1:0] gate;
  wire [1:0] gate_n;
  wire [1:0] rsel;
  wire \q_0[0] ;
  wire \q_0[1] ;
  wire \q_1[0] ;
  wire \q_1[1] ;
  wire [1:0] rd_n_0;
  wire [1:0] rd_n_1;
  wire dout_1;
  wire vvss_0;
  wire tie_hi;

  // write port registers
  sg13g2_tiehi _01_ (
    .L_HI(tie_hi)
  );
  sg13g2_dfrbpq_1 \we_q$_DFF_P_  (
    .CLK(CLK),
    .D(WE),
    .Q(we_q),
    .RESET_B(tie_hi)
  );
  sg13g2_dfrbp_1 \wa_q$_DFF_P_  (.CLK(CLK),
    .D(WA),
    .Q(wa_q),
    .Q_N(),
    .RESET_B(1'h1));
  sg13g2_dfrbpq_1 \din_q[0]$_DFF_P_  (.CLK(CLK), .D(DIN[0]), .Q(\din_q[0] ), .RESET_B(1'b1));
  sg13g2_dfrbpq_1 \din_q[1]$_DFF_P_  (.CLK(CLK), .D(DIN[1]), .Q(\din_q[1] ), .RESET_B(tie_hi));

  // word enables, shut by SLEEP
  sg13g2_nor2b_1 _02_ (.A(SLEEP), .B_N(we_q), .Y(wen));
  sg13g2_nand2b_1 _03_ (.A_N(wa_q), .B(wen), .Y(enable_n[0]));
  sg13g2_nand2_1 _04_ (.A(wa_q), .B(wen), .Y(enable_n[1]));

  // word lines, low in drowsy mode and high in deep sleep
  sg13g2_nand2b_1 _05_ (.A_N(DROWSY), .B(SLEEP), .Y(awake));
  sg13g2_and2_1 _06_ (.A(enable_n[0]), .B(awake), .X(close[0]));
  sg13g2_and2_1 _07_ (.A(enable_n[1]), .B(awake), .X(close[1]));
  sg13g2_a21oi_1 _14_ (.A1(CLK), .A2(awake), .B1(close[0]), .Y(gate[0]));
  sg13g2_a21oi_1 _15_ (.A1(CLK), .A2(awake), .B1(close[1]), .Y(gate[1]));
  sg13g2_or2_1 _16_ (.A(CLK), .B(enable_n[0]), .X(gate_n[0]));
  sg13g2_or2_1 _17_ (.A(CLK), .B(enable_n[1]), .X(gate_n[1]));

  // data held high in standby
  sg13g2_or2_1 _08_ (.A(\din_q[0] ), .B(SLEEP), .X(\d[0] ));
  sg13g2_or2_1 _09_ (.A(\din_q[1] ), .B(SLEEP), .X(\d[1] ));

  // read selects, low in standby
  sg13g2_nor2_1 _10_ (.A(RA), .B(SLEEP), .Y(rsel[0]));
  sg13g2_nor2b_1 _11_ (.A(SLEEP), .B_N(RA), .Y(rsel[1]));

  ugm_tmfooter_hv_1 footer_0 (.SLEEP(SLEEP), .DROWSY(DROWSY), .VVSS(vvss_1));

  ugm_latbit_1 bit_w0_b0 (.D(\d[0] ), .GATE(gate[0]), .GATE_N(gate_n[0]), .Q(\q_0[0] ), .VVSS(vvss_0));
  sg13g2_nand2_1 read_w0_b0 (.A(\q_0[0] ), .B(rsel[0]), .Y(rd_n_0[0]));
  ugm_latbit_1 bit_w1_b0 (.D(\d[0] ), .GATE(gate[1]), .GATE_N(gate_n[1]), .Q(\q_0[1] ), .VVSS(vvss_0));
  sg13g2_nand2_1 read_w1_b0 (.A(\q_0[1] ), .B(rsel[1]), .Y(rd_n_0[1]));
  ugm_latbit_1 bit_w0_b1 (.D(\d[1] ), .GATE(gate[0]), .GATE_N(gate_n[0]), .Q(\q_1[0] ), .VVSS(vvss_0));
  sg13g2_nand2_1 read_w0_b1 (.A(rsel[0]), .B(\q_1[0] ), .Y(rd_n_1[0]));
  ugm_latbit_1 bit_w1_b1 (.D(\d[1] ), .GATE(gate[1]), .GATE_N(gate_n[1]), .Q(\q_1[1] ), .VVSS(vvss_0));
  sg13g2_nand2_1 read_w1_b1 (.A(\q_1[1] ), .B(rsel[1]), .Y(rd_n_1[1]));

  // word merge
  sg13g2_nand2_1 _12_ (.A(rd_n_0[0]), .B(rd_n_0[1]), .Y(DOUT[0]));
  sg13g2_nand2_1 _13_ (.A(rd_n_1[0]), .B(rd_n_1[1]), .Y(dout_1));
  assign DOUT[1] = dout_1;
endmodule

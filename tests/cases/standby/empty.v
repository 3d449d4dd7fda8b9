/* an array with no bit cell */

module ugm_latch_array(CLK, SLEEP, DOUT);
  input CLK;
  input SLEEP;
  output DOUT;
  sg13g2_tielo _01_ (.L_LO(DOUT));
endmodule

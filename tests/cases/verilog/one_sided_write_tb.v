// Latch bit with GATE and GATE_N both high, where only the write NMOS is on

`timescale 1ns/1ps

module one_sided_write_tb;
  reg gate;
  reg gate_n;
  reg d;
  wire vvss;
  wire q;

  ugm_tmfooter_hv_1 footer (.SLEEP(1'b0), .DROWSY(1'b0), .VVSS(vvss));
  ugm_latbit_1 bit_cell (.Q(q), .D(d), .GATE(gate), .GATE_N(gate_n), .VVSS(vvss));

  task write_bit(input value);
    begin
      d = value;
      #5 gate = 1'b1;
      gate_n = 1'b0;
      #5 gate = 1'b0;
      gate_n = 1'b1;
      #5;
    end
  endtask

  task show(input string label);
    $display("one_sided: %s q %b", label, q);
  endtask

  initial begin
    gate = 1'b0;
    gate_n = 1'b1;
    d = 1'b0;
    #5;

    // write 1, raise GATE with GATE_N high, then drop D
    write_bit(1'b1);
    show("written 1");
    gate = 1'b1;
    #5 show("stored 1, both high, d 1");
    d = 1'b0;
    #5 show("stored 1, both high, d 0");
    gate = 1'b0;

    // write 1, drop D, then raise GATE with GATE_N high
    write_bit(1'b1);
    d = 1'b0;
    #5 show("stored 1, d 0, closed");
    gate = 1'b1;
    #5 show("stored 1, d 0, both high");
    gate = 1'b0;

    // write 1, then GATE unknown with GATE_N high and D low
    write_bit(1'b1);
    d = 1'b0;
    #5 gate = 1'bx;
    #5 show("stored 1, d 0, gate x");
    gate = 1'b0;

    // write 0, raise GATE with GATE_N high, then raise D
    write_bit(1'b0);
    show("written 0");
    gate = 1'b1;
    #5 show("stored 0, both high, d 0");
    d = 1'b1;
    #5 show("stored 0, both high, d 1");
    gate = 1'b0;
    #5 show("stored 0, closed");
    $finish;
  end
endmodule

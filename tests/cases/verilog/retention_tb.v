// Retention of a latch word through the footer's modes

`timescale 1ns/1ps

module retention_tb;
  reg sleep;
  reg drowsy;
  reg gate;
  reg gate_n;
  reg [7:0] d;
  reg failed;
  wire vvss;
  wire [7:0] q;

  ugm_tmfooter_hv_1 footer (.SLEEP(sleep), .DROWSY(drowsy), .VVSS(vvss));

  genvar position;
  generate
    for (position = 0; position < 8; position = position + 1) begin : word
      ugm_latbit_1 bit_cell (.Q(q[position]), .D(d[position]), .GATE(gate),
                             .GATE_N(gate_n), .VVSS(vvss));
    end
  endgenerate

  task write_word(input [7:0] value);
    begin
      d = value;
      #5 gate = 1'b1;
      gate_n = 1'b0;
      #5 gate = 1'b0;
      gate_n = 1'b1;
      #5;
    end
  endtask

  task check_word(input string label, input [7:0] expected);
    begin
      $display("retention: %s word %h", label, q);
      if (q !== expected) begin
        $display("retention: %s word should read %h", label, expected);
        failed = 1'b1;
      end
    end
  endtask

  initial begin
    failed = 1'b0;
    sleep = 1'b0;
    drowsy = 1'b0;
    gate = 1'b0;
    gate_n = 1'b1;
    d = 8'h00;
    #5;

    // hold a word through drowsy mode, D high and the word line closed
    write_word(8'hA5);
    check_word("written", 8'hA5);
    drowsy = 1'b1;
    #5 sleep = 1'b1;
    d = 8'hFF;
    #20 sleep = 1'b0;
    d = 8'h00;
    #5 drowsy = 1'b0;
    #5;
    check_word("drowsy", 8'hA5);

    // lose a word in deep sleep, entered from drowsy mode
    write_word(8'h5A);
    check_word("written", 8'h5A);
    drowsy = 1'b1;
    #5 sleep = 1'b1;
    d = 8'hFF;
    #5 drowsy = 1'b0;

    // raise GATE only once DROWSY has fallen, with GATE_N and D already high
    #1 gate = 1'b1;
    #20 sleep = 1'b0;
    gate = 1'b0;
    d = 8'h00;
    #5;
    check_word("deep sleep", 8'hxx);

    // write after the wake-up
    write_word(8'h3C);
    check_word("rewrite", 8'h3C);

    if (failed)
      $display("retention: FAIL");
    else
      $display("retention: PASS");
    $finish;
  end
endmodule

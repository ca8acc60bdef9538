// Reset test of barley_sequencer: unknown output ports after reset release
`timescale 1ps/1ps

module reset_test;

  localparam int HALF = 3125;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp1 = 1'b0;
  logic       cmp2 = 1'b1;
  logic       cal_en = 1'b0;
  logic [5:0] cal_init = 6'd32;

  logic       track, rst_top, en1, pre_b, dac_en, steer, en2, rst2, valid;
  logic [5:0] up1, dn1, up2, dn2, cal_code;
  logic [9:0] code;

  barley_sequencer dut (.*);

  always #HALF clk = !clk;

  // outputs unknown at either check
  logic [14:0] unknown = '0;
  int count;

  task automatic check(input string label);
    logic [14:0] now;
    now = {$isunknown(track), $isunknown(rst_top), $isunknown(en1),
           $isunknown(up1), $isunknown(dn1), $isunknown(pre_b),
           $isunknown(dac_en), $isunknown(steer), $isunknown(en2),
           $isunknown(rst2), $isunknown(up2), $isunknown(dn2),
           $isunknown(code), $isunknown(valid), $isunknown(cal_code)};
    if (now != '0) $display("unknown after %s: mask %b", label, now);
    unknown |= now;
  endtask

  initial begin
    repeat (4) @(posedge clk);
    #1000 rst_n = 1'b1;

    #(2 * HALF) check("one period");
    #(30 * HALF) check("one conversion");

    count = $countones(unknown);
    $display("reset_unknown_outputs = %0d", count);
    $finish;
  end

endmodule

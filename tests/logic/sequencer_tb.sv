// Self-checking testbench of barley_sequencer against a behavioural reference
`timescale 1ps/1ps

module sequencer_tb;

  localparam int HALF = 3125;
  localparam int CONVERSIONS = 64;
  localparam logic [5:0] CAL_INIT = 6'd32;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp1 = 1'b0;
  logic       cmp2 = 1'b0;
  logic       cal_en = 1'b0;
  logic [5:0] cal_init = CAL_INIT;

  logic       track, rst_top, en1, pre_b, dac_en, steer, en2, rst2, valid;
  logic [5:0] up1, dn1, up2, dn2, cal_code;
  logic [9:0] code;

  barley_sequencer dut (.*);

  always #HALF clk = !clk;

  // decision record, indexed by sample
  // Sample n is taken in conversion n. Its stage-1 decisions come at 8.0..13.0
  // of conversion n and its stage-2 decisions at 1.0..7.0 of conversion n+1.
  logic stage1 [0:CONVERSIONS+1][1:6];
  logic stage2 [0:CONVERSIONS+1][1:7];

  // forced decision patterns
  logic       forced [0:CONVERSIONS+1];
  logic [1:6] pattern1 [0:CONVERSIONS+1];
  logic [1:7] pattern2 [0:CONVERSIONS+1];
  int         literal [0:CONVERSIONS+1];

  logic [15:0] lfsr = 16'hACE1;
  int failures = 0;
  int reported = 0;
  logic [9:0] captured [0:CONVERSIONS+1];

  function automatic int sign(input logic decision);
    return decision ? -1 : 1;
  endfunction

  // reference code of sample n
  function automatic int expected_code(input int n);
    int weight1 [1:6] = '{256, 128, 64, 32, 16, 16};
    int total = 512;
    for (int k = 1; k <= 6; k++) total += sign(stage1[n][k]) * weight1[k];
    for (int k = 1; k <= 6; k++) total += sign(stage2[n][k]) * (1 << (6 - k));
    total += (sign(stage2[n][7]) - 1) / 2;
    if (total < 0) total = 0;
    if (total > 1023) total = 1023;
    return total;
  endfunction

  task automatic compare(input string name, input int n, input int h,
                         input logic [9:0] seen, input logic [9:0] want);
    if (seen !== want) begin
      failures++;
      if (reported < 30) begin
        reported++;
        $display("FAIL conversion %0d at %0d.%0d: %s = %0d (%b), expected %0d",
                 n, h / 2, 5 * (h % 2), name, seen, seen, want);
      end
    end
  endtask

  task automatic check(input int n, input int h);
    int p;
    logic [5:0] want_up1, want_dn1, want_up2, want_dn2;
    p = h / 2;

    compare("track",   n, h, track,   h >= 2 && h < 14);
    compare("rst_top", n, h, rst_top, h >= 1 && h < 13);
    compare("en1",     n, h, en1,     h >= 14 && h < 26);
    compare("pre_b",   n, h, pre_b,   !(h >= 15 && h < 27));
    compare("dac_en",  n, h, dac_en,  h >= 26);
    compare("steer",   n, h, steer,   h >= 28);
    compare("en2",     n, h, en2,     h < 14);
    compare("rst2",    n, h, rst2,    h >= 14 && h < 28);
    compare("cal_code", n, h, cal_code, CAL_INIT);

    // stage-1 bits
    want_up1 = '0;
    want_dn1 = '0;
    for (int k = 1; k <= 6; k++)
      if ((p >= 7 + k) || (p == 0 && n >= 2)) begin
        want_up1[6 - k] = !stage1[p == 0 ? n - 1 : n][k];
        want_dn1[6 - k] =  stage1[p == 0 ? n - 1 : n][k];
      end
    compare("up1", n, h, up1, want_up1);
    compare("dn1", n, h, dn1, want_dn1);

    // stage-2 bits
    want_up2 = '0;
    want_dn2 = '0;
    for (int k = 1; k <= 6; k++)
      if (p >= k && p <= 6) begin
        want_up2[6 - k] = !stage2[n - 1][k];
        want_dn2[6 - k] =  stage2[n - 1][k];
      end
    compare("up2", n, h, up2, want_up2);
    compare("dn2", n, h, dn2, want_dn2);

    // The first conversion after reset has no sample behind its output
    // register, so its valid pulse and code are left unchecked.
    if (n >= 2 || p != 8) compare("valid", n, h, valid, p == 8);
    if (n >= 2 && p >= 8) compare("code", n, h, code, expected_code(n - 1));
    if (n >= 3 && p < 8)  compare("code", n, h, code, expected_code(n - 2));
    if (h == 16) captured[n - 1] = code;
  endtask

  // comparator stimulus for rising edge 'edge_count'
  task automatic drive(input int edge_count);
    int n, p;
    n = edge_count / 16 + 1;
    p = edge_count % 16;
    lfsr = lfsr[0] ? (lfsr >> 1) ^ 16'hB400 : lfsr >> 1;
    cmp1 = lfsr[3];
    cmp2 = lfsr[11];
    if (p >= 8 && p <= 13 && forced[n]) cmp1 = pattern1[n][p - 7];
    if (p >= 1 && p <= 7 && forced[n - 1]) cmp2 = pattern2[n - 1][p];
  endtask

  task automatic force_sample(input int n, input logic [1:6] first,
                              input logic [1:7] second, input int code_value);
    forced[n] = 1'b1;
    pattern1[n] = first;
    pattern2[n] = second;
    literal[n] = code_value;
  endtask

  int edge_count;
  int n, p;
  string vcd;

  initial begin
    for (int i = 0; i <= CONVERSIONS + 1; i++) forced[i] = 1'b0;

    // known codes, as comparator outputs (1 is a -1 decision)
    force_sample(5,  6'b000000, 7'b0000000, 1023);
    force_sample(6,  6'b111111, 7'b1111111, 0);
    force_sample(7,  6'b011111, 7'b0111110, 513);
    force_sample(8,  6'b000000, 7'b0111111, 1023);
    force_sample(9,  6'b000000, 7'b1000000, 1023);
    force_sample(10, 6'b111111, 7'b1000000, 0);
    force_sample(11, 6'b111111, 7'b0111110, 1);

    // Depth 2 reaches the cell pins of a gate-level netlist, which are the
    // names read_vcd in OpenSTA annotates.
    if ($value$plusargs("vcd=%s", vcd)) begin
      $dumpfile(vcd);
      $dumpvars(2, dut);
    end

    repeat (4) @(posedge clk);
    #(HALF / 6) rst_n = 1'b1;
    #(HALF / 3) check(1, 0);
    edge_count = 0;

    while (edge_count < 16 * CONVERSIONS) begin
      @(negedge clk);
      drive(edge_count + 1);
      #(HALF / 3) check(edge_count / 16 + 1, 2 * (edge_count % 16) + 1);

      @(posedge clk);
      edge_count++;
      n = edge_count / 16 + 1;
      p = edge_count % 16;
      if (p >= 8 && p <= 13) stage1[n][p - 7] = cmp1;
      if (p >= 1 && p <= 7)  stage2[n - 1][p] = cmp2;
      #(HALF / 3) check(n, 2 * p);
    end

    // Samples 5 and 6 are all +1 and all -1, 7 is near mid-scale, and 8 to 11
    // sit one step either side of the clipping limits.
    for (int i = 0; i <= CONVERSIONS + 1; i++)
      if (forced[i] && captured[i] !== 10'(literal[i])) begin
        failures++;
        $display("FAIL forced sample %0d: code %0d, expected %0d", i, captured[i], literal[i]);
      end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule

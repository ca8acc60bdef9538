// Conversion sequencer of barley-pipe. A free-running phase counter splits each
// conversion into 16 clock periods and every array, comparator and amplifier
// control is a flip-flop decoded from it. Stage 1 resolves six decisions while
// stage 2 converts the previous residue, and the two results are assembled into
// the output code one conversion later.
module barley_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp1,
    input  logic       cmp2,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic       cal_en,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic [5:0] cal_init,
    output logic       track,
    output logic       rst_top,
    output logic       en1,
    output logic [5:0] up1,
    output logic [5:0] dn1,
    output logic       pre_b,
    output logic       dac_en,
    output logic       steer,
    output logic       en2,
    output logic       rst2,
    output logic [5:0] up2,
    output logic [5:0] dn2,
    output logic [9:0] code,
    output logic       valid,
    output logic [5:0] cal_code
);

  logic [3:0] phase;
  logic [3:0] next_phase;
  logic [5:0] held1;
  logic [5:0] bits2;
  logic [11:0] sum;
  logic [2:0] step1;
  logic [2:0] step2;

  assign next_phase = phase + 4'd1;
  assign step1 = 3'(4'd12 - phase);
  assign step2 = 3'(4'd5 - phase);

  // phase counter
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) phase <= 4'd0;
    else        phase <= next_phase;

  // timing controls
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      track  <= 1'b0;
      en1    <= 1'b0;
      dac_en <= 1'b0;
      steer  <= 1'b0;
      en2    <= 1'b1;
      rst2   <= 1'b0;
    end else begin
      track  <= next_phase >= 4'd1 && next_phase <= 4'd6;
      en1    <= next_phase >= 4'd7 && next_phase <= 4'd12;
      dac_en <= next_phase >= 4'd13;
      steer  <= next_phase >= 4'd14;
      en2    <= next_phase <= 4'd6;
      rst2   <= next_phase >= 4'd7 && next_phase <= 4'd13;
    end

  // The sampling instant and the end of the precharge fall on falling edges,
  // so these two controls come from negative-edge flip-flops.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      rst_top <= 1'b0;
      pre_b   <= 1'b1;
    end else begin
      rst_top <= phase <= 4'd5;
      pre_b   <= !(phase >= 4'd7 && phase <= 4'd12);
    end

  // stage-1 SAR
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      up1   <= 6'd0;
      dn1   <= 6'd0;
      held1 <= 6'd0;
    end else if (phase == 4'd0) begin
      held1 <= up1;
      up1   <= 6'd0;
      dn1   <= 6'd0;
    end else if (phase >= 4'd7 && phase <= 4'd12) begin
      up1[step1] <= !cmp1;
      dn1[step1] <= cmp1;
    end

  // stage-2 SAR
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      up2 <= 6'd0;
      dn2 <= 6'd0;
    end else if (phase == 4'd6) begin
      up2 <= 6'd0;
      dn2 <= 6'd0;
    end else if (phase <= 4'd5) begin
      up2[step2] <= !cmp2;
      dn2[step2] <= cmp2;
    end

  assign bits2 = up2;

  // Code = 512 + sum(s1k * w1k) + D2s with s = +1 for a set bit. In bits this
  // is 32 * (held1[5:1] + held1[0]) + {bits2, c7} - 64.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sum <= 12'd0;
    else if (phase == 4'd6)
      sum <= {2'b00, 5'd0, held1[5:1]} * 12'd32 + {6'd0, held1[0], 5'd0}
           + {5'd0, bits2, !cmp2};

  // output register
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code  <= 10'd0;
      valid <= 1'b0;
    end else if (phase == 4'd7) begin
      code  <= sum < 12'd64 ? 10'd0 : sum > 12'd1087 ? 10'd1023 : 10'(sum - 12'd64);
      valid <= 1'b1;
    end else begin
      valid <= 1'b0;
    end

  // The calibration loop is not built yet, so the current-DAC code holds the
  // value loaded at reset.
  logic loaded;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) loaded <= 1'b0;
    else        loaded <= 1'b1;

  always_ff @(posedge clk)
    if (!loaded) cal_code <= cal_init;

endmodule

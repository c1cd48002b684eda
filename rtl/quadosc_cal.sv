`timescale 1ns / 1ps

module quadosc_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       bgood,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       done,
    output logic       strobe,
    output logic       dump
);

  localparam int START_CYCLES = 16;
  localparam int TRIAL_CYCLES = 32;
  localparam int RESTORE_CYCLES = 8;
  localparam int DECIDE_FROM = 24;
  localparam int DUMP_PHASE = 15;
  localparam int LAST_CYCLE = START_CYCLES + 5 * TRIAL_CYCLES - 1;

  // two-flop synchronisers
  logic [1:0] en_sync;
  logic [1:0] bgood_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_sync    <= 2'b00;
      bgood_sync <= 2'b00;
    end else begin
      en_sync    <= {en_sync[0], en};
      bgood_sync <= {bgood_sync[0], bgood};
    end
  end

  wire ready = en_sync[1] & bgood_sync[1];

  function automatic logic in_window(input logic [7:0] count);
    logic [7:0] from_start;
    from_start = count - START_CYCLES;
    return count >= START_CYCLES && count <= LAST_CYCLE && from_start[4:0] >= DECIDE_FROM;
  endfunction

  function automatic logic in_dump(input logic [7:0] count);
    logic [7:0] from_start;
    from_start = count - START_CYCLES;
    return count >= START_CYCLES && count <= LAST_CYCLE && from_start[4:0] == DUMP_PHASE;
  endfunction

  // search state
  logic [7:0] cycle;
  logic [4:0] result;
  logic       hit;

  wire        searching = cycle >= START_CYCLES;
  wire  [7:0] offset = cycle - START_CYCLES;
  wire  [2:0] trial = offset[7:5];
  wire  [4:0] phase = offset[4:0];
  wire  [4:0] trial_bit = 5'b10000 >> trial;
  wire        deciding = in_window(cycle);
  wire        decided = hit | cmp;

  logic [4:0] code_next;
  wire  [7:0] cycle_next = !ready ? 8'd0 : done ? cycle : cycle + 8'd1;

  always_comb begin
    if (!searching || phase < RESTORE_CYCLES) code_next = 5'd0;
    else code_next = result | trial_bit;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle  <= 8'd0;
      result <= 5'd0;
      hit    <= 1'b0;
      done   <= 1'b0;
      code   <= 5'd0;
      dump   <= 1'b0;
    end else if (!ready) begin
      cycle  <= cycle_next;
      result <= 5'd0;
      hit    <= 1'b0;
      done   <= 1'b0;
      code   <= 5'd0;
      dump   <= 1'b0;
    end else if (!done) begin
      cycle <= cycle_next;
      code  <= code_next;

      // the hold forgets the restore phase's swing eight cycles before the first
      // decision, which is the time it needs to recharge to within about 2 mV
      dump  <= in_dump(cycle_next);

      if (deciding) hit <= decided;

      // close the trial: keep the bit if any decision saw the peak above vref
      if (searching && phase == TRIAL_CYCLES - 1) begin
        hit <= 1'b0;
        if (decided) result <= result | trial_bit;
      end

      if (cycle == LAST_CYCLE) begin
        done <= 1'b1;
        code <= decided ? (result | trial_bit) : result;
      end
    end
  end

  // comparator strobe
  wire       ready_next = en_sync[0] & bgood_sync[0];
  logic      strobe_enable;

  // latch-based clock gate: the enable settles while clk is low, so the strobe
  // is a whole clock pulse or none, and only for the cycles whose decision is read
  always_latch begin
    if (!clk) strobe_enable = ready_next && in_window(cycle_next);
  end

  assign strobe = clk & strobe_enable;

endmodule

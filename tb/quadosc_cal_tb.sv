`timescale 1ns / 1ps

module quadosc_cal_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic bgood = 1'b0;
  logic cmp;
  logic [4:0] code;
  logic done;
  int threshold;
  int failures = 0;

  quadosc_cal dut (.*);

  always #500 clk = ~clk;

  // ideal detector: the swing reaches vref at every code up to the threshold
  always @(posedge clk) cmp <= #50 (code <= threshold);

  task automatic calibrate(input int kref, output int cycles);
    threshold = kref;
    rst_n = 1'b0;
    en = 1'b1;
    bgood = 1'b1;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    cycles = 0;
    while (!done && cycles < 400) begin
      @(posedge clk);
      #1;
      cycles++;
    end
  endtask

  initial begin
    int cycles;
    for (int kref = 0; kref < 32; kref++) begin
      calibrate(kref, cycles);
      #1;
      if (!done || code != kref || cycles != 178) begin
        $display("kref %0d: code %0d done %b after %0d cycles", kref, code, done, cycles);
        failures++;
      end
    end

    // loss of enable mid-search clears done and restarts at code 0
    threshold = 20;
    rst_n = 1'b1;
    repeat (60) @(posedge clk);
    en = 1'b0;
    repeat (5) @(posedge clk);
    #1;
    if (done || code != 0) begin
      $display("enable loss: code %0d done %b", code, done);
      failures++;
    end
    en = 1'b1;
    cycles = 0;
    while (!done && cycles < 400) begin
      @(posedge clk);
      #1;
      cycles++;
    end
    #1;
    if (code != 20 || cycles != 178) begin
      $display("restart: code %0d after %0d cycles", code, cycles);
      failures++;
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule

`timescale 1ns / 1ps

module quadosc_cal_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'b0;
  logic bgood = 1'b0;
  logic cmp;
  logic [4:0] code;
  logic done;
  logic strobe;
  int threshold;
  int failures = 0;
  int strobes = 0;
  int glitches = 0;
  int misplaced = 0;
  time clk_edge = 0;

  quadosc_cal dut (.*);

  always #500 clk = ~clk;

  // ideal detector, decides on each strobe and holds its output through the
  // next cycle without one, where it turns unknown so that a read outside the
  // deciding cycles spoils the result
  logic strobed = 1'b0;
  always @(posedge clk) #250 strobed = strobe;
  always @(posedge strobe) cmp <= #50 (code <= threshold);
  always @(negedge clk) if (!strobed) cmp <= 1'bx;

  // a strobe edge must be a clock edge of the same sense
  always @(strobe) begin
    if (strobe !== clk || $time % 500 != 0) glitches++;
    if (strobe === 1'b1) strobes++;
  end

  // the strobe covers exactly the cycles whose decision the next edge reads
  always @(posedge clk) begin
    if (strobed !== (dut.ready && !dut.done && dut.deciding)) misplaced++;
  end

  task automatic run_to_done(output int cycles);
    cycles = 0;
    while (!done && cycles < 400) begin
      @(posedge clk);
      #1;
      cycles++;
    end
  endtask

  task automatic calibrate(input int kref, output int cycles);
    threshold = kref;
    rst_n = 1'b0;
    en = 1'b1;
    bgood = 1'b1;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    run_to_done(cycles);
  endtask

  // drop one of the ready inputs once done and once mid-search; each drop
  // must clear done and the code, and the search must then run whole again
  task automatic drop(input string name);
    if (name == "en") en = 1'b0;
    else bgood = 1'b0;
    repeat (5) @(posedge clk);
    #1;
    if (done || code != 0 || dut.cycle != 0) begin
      $display("%s loss: code %0d done %b cycle %0d", name, code, done, dut.cycle);
      failures++;
    end
    en = 1'b1;
    bgood = 1'b1;
  endtask

  task automatic interrupt(input string name, input int kref);
    int cycles;
    threshold = kref;
    if (!done) begin
      $display("%s: not done before the drop", name);
      failures++;
    end
    drop(name);
    repeat (60) @(posedge clk);
    #1;
    if (done || code == 0) begin
      $display("%s: not mid-search before the drop, code %0d", name, code);
      failures++;
    end
    drop(name);
    strobes = 0;
    run_to_done(cycles);
    #1;
    if (code != kref || cycles != 178 || strobes != 40) begin
      $display("%s restart: code %0d after %0d cycles, %0d strobes", name, code, cycles, strobes);
      failures++;
    end
  endtask

  initial begin
    int cycles;
    #10;
    for (int kref = 0; kref < 32; kref++) begin
      strobes = 0;
      calibrate(kref, cycles);
      #1;
      if (!done || code != kref || cycles != 178 || strobes != 40) begin
        $display("kref %0d: code %0d done %b after %0d cycles, %0d strobes", kref, code, done, cycles,
                 strobes);
        failures++;
      end
    end

    // no strobe once done
    strobes = 0;
    repeat (40) @(posedge clk);
    if (strobes != 0) begin
      $display("%0d strobes after done", strobes);
      failures++;
    end

    interrupt("en", 20);
    interrupt("bgood", 11);

    if (glitches != 0 || misplaced != 0) failures++;
    $display("strobe glitches = %0d", glitches);
    $display("strobe misplaced = %0d", misplaced);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

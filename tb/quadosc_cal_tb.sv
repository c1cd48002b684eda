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
  logic dump;
  int threshold;
  int failures = 0;
  int strobes = 0;
  int glitches = 0;
  int misplaced = 0;
  int dumps = 0;
  int dumps_misplaced = 0;
  time clk_edge = 0;

  quadosc_cal dut (.*);

  always #500 clk = ~clk;

  // detector with a hold: it keeps the largest swing since the last dump, and
  // code 0 swings above the reference, so without the dump every trial would
  // still read the restore phase; each strobe's decision holds through the next
  // cycle without one, where it turns unknown so that a read outside the
  // deciding cycles spoils the result
  logic held = 1'b0;
  always @(posedge clk) held <= dump ? (code <= threshold) : held | (code <= threshold);

  logic strobed = 1'b0;
  always @(posedge clk) #250 strobed = strobe;
  always @(posedge strobe) cmp <= #50 held;
  always @(negedge clk) if (!strobed) cmp <= 1'bx;

  // dump is a registered output, high for the ninth cycle before the deciding window
  function automatic logic dump_cycle(input int count);
    return count >= 16 && count < 176 && (count - 16) % 32 == 15;
  endfunction

  always @(posedge clk) begin
    #1;
    if (dump !== (dut.ready && dump_cycle(dut.cycle) && !dut.done)) dumps_misplaced++;
    if (dump === 1'b1) dumps++;
  end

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
    dumps = 0;
    run_to_done(cycles);
    #1;
    if (code != kref || cycles != 178 || strobes != 40 || dumps != 5) begin
      $display("%s restart: code %0d after %0d cycles, %0d strobes, %0d dumps", name, code, cycles,
               strobes, dumps);
      failures++;
    end
  endtask

  initial begin
    int cycles;
    #10;
    for (int kref = 0; kref < 32; kref++) begin
      strobes = 0;
      dumps = 0;
      calibrate(kref, cycles);
      #1;
      if (!done || code != kref || cycles != 178 || strobes != 40 || dumps != 5) begin
        $display("kref %0d: code %0d done %b after %0d cycles, %0d strobes, %0d dumps", kref, code,
                 done, cycles, strobes, dumps);
        failures++;
      end
    end

    // no strobe or dump once done
    strobes = 0;
    dumps = 0;
    repeat (40) @(posedge clk);
    if (strobes != 0 || dumps != 0) begin
      $display("%0d strobes and %0d dumps after done", strobes, dumps);
      failures++;
    end

    interrupt("en", 20);
    interrupt("bgood", 11);

    if (glitches != 0 || misplaced != 0 || dumps_misplaced != 0) failures++;
    $display("strobe glitches = %0d", glitches);
    $display("strobe misplaced = %0d", misplaced);
    $display("dump misplaced = %0d", dumps_misplaced);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

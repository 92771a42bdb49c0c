// Reset test of the sequencer

`timescale 1ns / 1ps

module logic_reset_tb;

  localparam real HALF_PERIOD = 31.25;
  localparam int LOCK_LIMIT = 400;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       pd = 1'b1;
  logic       retune = 1'b0;
  logic       cmp = 1'b0;
  logic [5:0] code_main, code_rep;
  logic       az, rst, hold, ina, inb, chop, strobe, lock, limit, sleep;

  int high_cycles[16] = '{48, 48, 48, 48, 3, 20, 41, 60, 1, 48, 48, 48, 48, 42, 30, 48};
  int low_cycles[16] = '{2, 1, 5, 3, 1, 2, 4, 1, 3, 2, 1, 6, 2, 3, 1, 4};
  int unknown = 0;
  int samples = 0;

  cobtune_fsm dut (.*);

  always #HALF_PERIOD clk = ~clk;

  // Count output bits that are unknown at a sample
  // Icarus 13 gives $isunknown of a concatenation as 1, so each bit is tested on its own.
  task automatic sample(input string phase);
    logic [21:0] outputs;
    int found = 0;

    outputs = {code_main, code_rep, az, rst, hold, ina, inb, chop, strobe, lock, limit, sleep};
    for (int k = 0; k < $bits(outputs); k++)
      if (outputs[k] === 1'bx || outputs[k] === 1'bz) found++;
    if (found > 0) $display("%0d unknown output bits %s (t = %0t)", found, phase, $time);
    unknown += found;
    samples++;
  endtask

  initial begin
    // Hold pd from power-up, then sample every cycle through a wake-up and a calibration
    $display("reset by pd from power-up");
    repeat (2) @(posedge clk);
    #1 sample("in power-down");
    @(negedge clk);
    pd = 1'b0;
    repeat (4) begin
      @(posedge clk);
      #1 sample("with pd low and en low");
    end

    $display("wake-up and calibration from reset");
    @(negedge clk);
    en = 1'b1;
    for (int cycle = 0; cycle < LOCK_LIMIT && !lock; cycle++) begin
      @(posedge clk);
      #1 sample("during the calibration");
      cmp = ~cmp;
    end
    if (!lock) $fatal(1, "logic_reset_tb: no lock in %0d cycles", LOCK_LIMIT);

    // Toggle retune after lock, with runs of equal calls so that the code moves
    $display("retune slots after lock");
    foreach (high_cycles[k]) begin
      @(negedge clk);
      retune = 1'b1;
      cmp = k % 8 >= 4;
      repeat (high_cycles[k]) begin
        @(posedge clk);
        #1 sample("in a retune slot");
      end
      @(negedge clk);
      retune = 1'b0;
      repeat (low_cycles[k]) begin
        @(posedge clk);
        #1 sample("between retune slots");
      end
    end

    $display("%0d unknown output bits in %0d samples", unknown, samples);
    $display("unknown_outputs = %0d", unknown);
    $finish(0);
  end

endmodule

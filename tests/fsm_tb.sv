// Calibration sequencer test

`timescale 1ns / 1ps

module fsm_tb;

  localparam real HALF_PERIOD = 31.25;
  localparam int LOCK_CYCLES = 177;
  localparam int LOCK_LIMIT = 400;

  logic       clk = 1'b0;
  logic       clock_running = 1'b1;
  logic       en = 1'b0;
  logic       pd = 1'b1;
  logic       cmp = 1'b0;
  logic [5:0] code_main, code_rep;
  logic       rst, hold, ina, inb, chop, strobe, lock;

  int passed = 0;
  int failed = 0;
  int edges = 0;
  int target = 0;
  int window_start = 0;
  int windows = 0;
  int parks = 0;
  int window_faults = 0;
  int overlaps = 0;

  cobtune_fsm dut (.*);

  // Run the clock
  always begin
    #HALF_PERIOD;
    if (clock_running) clk = ~clk;
  end

  always @(posedge clk) edges = edges + 1;

  // Model the comparator
  // The replica is too fast, and cmp is high, when the trial code lies above the target.
  always @(posedge strobe) cmp <= #5 code_rep > 6'(target);

  // Watch the switch controls
  always @* if (ina === 1'b1 && inb === 1'b1) overlaps = overlaps + 1;

  always @(posedge clk) begin : window
    logic rst_was, hold_was, ina_was, inb_was;

    rst_was = rst;
    hold_was = hold;
    ina_was = ina;
    inb_was = inb;
    #1;
    if (rst_was && !rst) begin
      window_start = edges;
      if (hold || !ina) window_faults = window_faults + 1;
    end
    if (!rst && !hold_was && hold) begin
      if (ina_was && !ina && !chop && edges - window_start == 8) parks = parks + 1;
      else if (inb_was && !inb && edges - window_start == 17) windows = windows + 1;
      else window_faults = window_faults + 1;
    end
    if (!rst_was && hold_was && !hold && !(inb && chop && edges - window_start == 9)) window_faults = window_faults + 1;
  end

  task automatic check(input bit condition, input string name);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s (t = %0t)", name, $time);
    end
  endtask

  // Count the cycles to lock
  task automatic wait_lock(input int first_edge, output int cycles);
    while (!lock && edges < first_edge + LOCK_LIMIT) @(posedge clk or posedge lock);
    cycles = lock ? edges - first_edge : -1;
  endtask

  // Calibrate from en rising between edges
  task automatic calibrate(input int target_code, input string name);
    int cycles;

    target = target_code;
    @(negedge clk);
    en = 1'b1;
    wait_lock(edges + 1, cycles);
    check(cycles == LOCK_CYCLES, $sformatf("%s lock after %0d cycles", name, cycles));
    check(code_main == 6'(target_code), $sformatf("%s code %0d, expected %0d", name, code_main, target_code));
  endtask

  // Drop en between edges
  task automatic stop_calibration(input string name);
    logic [5:0] held;

    held = code_main;
    @(negedge clk);
    en = 1'b0;
    #1;
    check(!lock, $sformatf("%s lock low at once", name));
    repeat (3) @(posedge clk);
    #1;
    check(!lock && code_main == held, $sformatf("%s code held", name));
    check(rst && hold && !ina && !inb && !chop && !strobe && code_rep == 6'd32, $sformatf("%s replica parked", name));
  endtask

  initial begin
    int cycles;

    // Check the outputs after power-down
    $display("power-down reset");
    repeat (3) @(posedge clk);
    #1;
    // Icarus 13 gives $isunknown of a concatenation as 1, so test the parity for x instead.
    check((^{code_main, code_rep, rst, hold, ina, inb, chop, strobe, lock}) !== 1'bx, "no unknown output after pd");
    check(code_main == 6'd32 && code_rep == 6'd32 && !lock, "codes at 32 and lock low in pd");
    @(negedge clk);
    pd = 1'b0;
    repeat (2) @(posedge clk);

    // Calibrate to every target
    $display("bisection over all 64 targets");
    for (int code = 0; code < 64; code++) begin
      calibrate(code, $sformatf("target %0d", code));
      stop_calibration($sformatf("after target %0d", code));
    end

    // Restart midway through a calibration
    $display("en dropped during calibration");
    target = 7;
    @(negedge clk);
    en = 1'b1;
    repeat (90) @(posedge clk);
    stop_calibration("abort at cycle 90");
    calibrate(50, "after abort");

    // Power down while en stays high
    $display("pd cycled with en high");
    @(negedge clk);
    pd = 1'b1;
    #1;
    check(!lock && code_main == 6'd32, "pd clears lock and sets code 32 at once");
    repeat (5) @(posedge clk);
    #1;
    check(!lock && rst && hold && !ina && !inb && code_rep == 6'd32, "pd holds the sequencer idle");
    target = 19;
    @(negedge clk);
    pd = 1'b0;
    wait_lock(edges + 1, cycles);
    check(cycles == LOCK_CYCLES, $sformatf("lock %0d cycles after pd falls", cycles));
    check(code_main == 6'd19, $sformatf("code %0d after pd, expected 19", code_main));

    // Power down during a calibration
    $display("pd pulsed during calibration");
    target = 44;
    repeat (20) @(posedge clk);
    stop_calibration("before pd pulse");
    @(negedge clk);
    en = 1'b1;
    repeat (120) @(posedge clk);
    @(negedge clk);
    pd = 1'b1;
    @(negedge clk);
    pd = 1'b0;
    wait_lock(edges + 1, cycles);
    check(cycles == LOCK_CYCLES, $sformatf("lock %0d cycles after pd pulse", cycles));
    check(code_main == 6'd44, $sformatf("code %0d after pd pulse, expected 44", code_main));

    // Stop the clock with en low
    $display("clock stopped with en low");
    @(negedge clk);
    clock_running = 1'b0;
    #100;
    en = 1'b0;
    #1;
    check(!lock, "lock falls with the clock stopped");
    #2000;
    check(!lock && code_main == 6'd44, "lock stays low and code held with the clock stopped");
    target = 11;
    en = 1'b1;
    #2000;
    check(!lock, "no lock while the clock is stopped");
    clock_running = 1'b1;
    wait_lock(edges + 1, cycles);
    check(cycles == LOCK_CYCLES, $sformatf("lock %0d cycles after the clock restarts", cycles));
    check(code_main == 6'd11, $sformatf("code %0d after the clock restarts, expected 11", code_main));

    // Check the switch controls
    $display("switch control timing");
    check(overlaps == 0, $sformatf("ina and inb high together %0d times", overlaps));
    check(windows > 0 && parks >= windows && window_faults == 0,
          $sformatf("%0d faults in %0d windows with %0d parks: halves of 8 cycles, one parked cycle, shared edges", window_faults, windows, parks));

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule

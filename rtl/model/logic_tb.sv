// Sequencer around the real-number model

`timescale 1ns / 1ps

module logic_tb;

  localparam real HALF_PERIOD = 31.25;
  localparam int LOCK_CYCLES = 201;
  localparam int FLOOR_CYCLES = 25;
  localparam int LOCK_LIMIT = 400;
  localparam real CAP = 7.8e-12;
  localparam real STEP = 0.04;
  localparam real WINDOW = 1e-6;
  localparam real PI = 3.141592653589793;

  logic       clk = 1'b0;
  logic       clock_running = 1'b1;
  logic       en = 1'b0;
  logic       pd = 1'b1;
  logic       cmp;
  logic [5:0] code_main, code_rep;
  logic       az, rst, hold, ina, inb, chop, strobe, lock, limit, sleep;

  real fractions[3] = '{-0.3, 0.0, 0.3};
  int passed = 0;
  int failed = 0;
  int edges = 0;
  int window_start = 0;
  int az_end = 0;
  int windows = 0;
  int parks = 0;
  int window_faults = 0;
  int overlaps = 0;
  int awake_cycles = 0;
  int sleep_faults = 0;

  cobtune_fsm dut (.*);
  cobtune_model model (.code_rep, .rst, .hold, .ina, .inb, .chop, .strobe, .cmp);

  // Run the clock
  always begin
    #HALF_PERIOD;
    if (clock_running) clk = ~clk;
  end

  always @(posedge clk) edges = edges + 1;

  // Wait for lock and check its cycle count and code
  task automatic expect_lock(input int code, input string name);
    int cycles;

    wait_lock(edges + 1, cycles);
    check(cycles == LOCK_CYCLES, $sformatf("%s lock after %0d cycles", name, cycles));
    check(code_main == 6'(code), $sformatf("%s code %0d, expected %0d", name, code_main, code));
  endtask

  // Load a gm/C table whose nearest code is the target
  // Every unit adds the same gm, the replica carries half a unit less, and the balance lies a fraction of a
  // unit from the target, so that the nearest code of the filter is the target itself.
  task automatic load_table(input real units_at_balance);
    real unit_gm;

    unit_gm = 2.0 * PI * 250e3 * CAP / units_at_balance;
    for (int code = 0; code < 64; code++) begin
      model.gm_main[code] = unit_gm * (21.0 + code);
      model.gm_fb[code] = unit_gm * (21.0 + code);
      model.gm_damp[code] = unit_gm * (21.0 + code) * 7.0 / 5.0;
      model.gm_rep[code] = unit_gm * (20.5 + code);
      model.lag_main[code] = 0.0;
      model.lag_fb[code] = 0.0;
      model.lag_damp[code] = 0.0;
      model.g_main[code] = 0.0;
      model.g_fb[code] = 0.0;
      model.g_damp[code] = 0.0;
      model.g_rep[code] = 0.0;
    end
    model.c_node1 = CAP;
    model.c_node2 = CAP;
    model.c_rep = CAP;
    model.c_ramp = CAP;
    model.v_step = STEP;
    model.v_drive = STEP;
    model.loaded = 1'b1;
  endtask

  // Find the model's nearest code from its own f0 at every code
  function automatic int nearest_code();
    int best = 0;
    for (int code = 1; code < 64; code++)
      if ($abs(model.f0_hz(code) - 250e3) < $abs(model.f0_hz(best) - 250e3)) best = code;
    return best;
  endfunction

  // Watch the switch controls
  always @* if (ina === 1'b1 && inb === 1'b1) overlaps = overlaps + 1;

  // Count the calibrator's awake cycles, and flag a trial that it sleeps through or starts within the wake
  always @(posedge clk) begin
    if (sleep && (!az || ina || inb || strobe)) sleep_faults = sleep_faults + 1;
    if (!az && awake_cycles < 48) sleep_faults = sleep_faults + 1;
    awake_cycles = sleep ? 0 : awake_cycles + 1;
  end

  always @(posedge clk) begin : window
    logic az_was, rst_was, hold_was, ina_was, inb_was;

    az_was = az;
    rst_was = rst;
    hold_was = hold;
    ina_was = ina;
    inb_was = inb;
    #1;
    if (az_was && !az) begin
      az_end = edges;
      if (!rst || !hold || ina || inb) window_faults = window_faults + 1;
    end
    if (rst_was && !rst) begin
      window_start = edges;
      if (hold || !ina || az || edges - az_end != 2) window_faults = window_faults + 1;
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

  // Calibrate from en rising between edges, with the balance a fraction of a unit from the target
  // A search that ends at code 0 tries code 0 itself in one more trial.
  task automatic calibrate(input int target_code, input real fraction, input string name);
    int cycles;
    int nearest;

    load_table(21.0 + target_code + fraction);
    nearest = nearest_code();
    @(negedge clk);
    en = 1'b1;
    wait_lock(edges + 1, cycles);
    check(cycles == LOCK_CYCLES + (nearest == 0 ? FLOOR_CYCLES : 0), $sformatf("%s lock after %0d cycles", name, cycles));
    check(code_main == 6'(nearest), $sformatf("%s code %0d, model's nearest %0d", name, code_main, nearest));
    check(limit == (nearest == 63 || (nearest == 0 && code_zero_fast())), $sformatf("%s limit %b", name, limit));
    check(sleep, $sformatf("%s calibrator asleep at lock", name));
  endtask

  // Tell whether code 0's own trial passes the threshold
  function automatic bit code_zero_fast();
    return model.gm_rep[0] * WINDOW / CAP > 22.0 / 14.0;
  endfunction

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
    check(limit == (held == 6'd63 || (held == 6'd0 && code_zero_fast())), $sformatf("%s limit held with the code", name));
    check(az && rst && hold && !ina && !inb && !chop && !strobe && code_rep == 6'd32, $sformatf("%s replica parked", name));
    check(sleep, $sformatf("%s calibrator asleep with en low", name));
  endtask

  initial begin
    // Check the outputs after power-down
    $display("power-down reset");
    repeat (3) @(posedge clk);
    #1;
    // Icarus 13 gives $isunknown of a concatenation as 1, so test the parity for x instead.
    check((^{code_main, code_rep, az, rst, hold, ina, inb, chop, strobe, lock}) !== 1'bx, "no unknown output after pd");
    check(code_main == 6'd32 && code_rep == 6'd32 && !lock, "codes at 32 and lock low in pd");
    @(negedge clk);
    pd = 1'b0;
    repeat (2) @(posedge clk);

    // Calibrate to every code, with the balance on either side of it
    $display("bisection over all 64 codes, three tables each");
    for (int code = 0; code < 64; code++) begin
      foreach (fractions[k]) begin
        calibrate(code, fractions[k], $sformatf("code %0d%+.2f", code, fractions[k]));
        stop_calibration($sformatf("after code %0d%+.2f", code, fractions[k]));
      end
    end

    // Calibrate beyond both ends of the range
    $display("balance below code 0 and above code 63");
    calibrate(-6, 0.0, "six units below code 0");
    check(code_main == 6'd0 && limit, $sformatf("code %0d and limit %b below the range, expected 0 and 1", code_main, limit));
    stop_calibration("after below the range");
    calibrate(70, 0.0, "seven units above code 63");
    check(code_main == 6'd63 && limit, $sformatf("code %0d and limit %b above the range, expected 63 and 1", code_main, limit));
    stop_calibration("after above the range");

    // Clear the flag at the next search
    $display("limit falls at the next search");
    load_table(40.0);
    @(negedge clk);
    en = 1'b1;
    repeat (4) @(posedge clk);
    #1;
    check(!limit && code_main == 6'd32, "limit low and code 32 as the next search wakes");
    wait (lock);
    @(posedge clk);
    stop_calibration("after the search that cleared limit");
    calibrate(70, 0.0, "above the range again");
    @(negedge clk);
    pd = 1'b1;
    #1;
    check(!limit && code_main == 6'd32, "pd clears limit at once");
    @(negedge clk);
    pd = 1'b0;
    en = 1'b0;
    repeat (2) @(posedge clk);

    // Restart midway through a calibration
    $display("en dropped during calibration");
    load_table(28.0);
    @(negedge clk);
    en = 1'b1;
    repeat (90) @(posedge clk);
    stop_calibration("abort at cycle 90");
    calibrate(50, 0.2, "after abort");

    // Power down while en stays high
    $display("pd cycled with en high");
    @(negedge clk);
    pd = 1'b1;
    #1;
    check(!lock && code_main == 6'd32, "pd clears lock and sets code 32 at once");
    repeat (5) @(posedge clk);
    #1;
    check(!lock && rst && hold && !ina && !inb && code_rep == 6'd32 && sleep, "pd holds the sequencer idle, calibrator asleep");
    load_table(40.1);
    @(negedge clk);
    pd = 1'b0;
    expect_lock(19, "after pd falls");

    // Power down during a calibration
    $display("pd pulsed during calibration");
    load_table(64.8);
    repeat (20) @(posedge clk);
    stop_calibration("before pd pulse");
    @(negedge clk);
    en = 1'b1;
    repeat (120) @(posedge clk);
    @(negedge clk);
    pd = 1'b1;
    @(negedge clk);
    pd = 1'b0;
    expect_lock(44, "after pd pulse");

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
    load_table(32.25);
    en = 1'b1;
    #2000;
    check(!lock, "no lock while the clock is stopped");
    clock_running = 1'b1;
    expect_lock(11, "after the clock restarts");

    // Check the switch controls
    $display("switch control timing");
    check(overlaps == 0, $sformatf("ina and inb high together %0d times", overlaps));
    check(sleep_faults == 0, $sformatf("%0d cycles of a trial with the calibrator asleep or within its 48-cycle wake", sleep_faults));
    check(windows > 0 && parks >= windows && window_faults == 0,
          $sformatf("%0d faults in %0d windows with %0d parks: auto-zero ending two cycles before the short, halves of 8 cycles, one parked cycle, shared edges", window_faults, windows, parks));

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule

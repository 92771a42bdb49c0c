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
  localparam int SLOT_CYCLES = 48;
  localparam int GAP_CYCLES = 4;
  localparam int DRIFT_SLOTS = 400;

  logic       clk = 1'b0;
  logic       clock_running = 1'b1;
  logic       en = 1'b0;
  logic       pd = 1'b1;
  logic       retune = 1'b0;
  logic       cmp;
  logic [5:0] code_main, code_rep;
  logic       az, rst, hold, ina, inb, chop, strobe, lock, limit, sleep;

  real fractions[3] = '{-0.3, 0.0, 0.3};
  int short_cycles[8];
  int shortest;
  int worst_lsb;
  int peak_code;
  real scale;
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
  int slot_faults = 0;
  int park_faults = 0;
  int follow_faults = 0;
  int move_faults = 0;
  int search_trials = 0;
  int wake_edge = 0;
  bit slot_open = 1'b0;
  logic [3:0] retune_seen = '0;
  int rise_edge = 0;
  int move_edge = 0;
  logic [5:0] code_seen = 6'd32;
  int moves = 0;
  int slot_codes[$];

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
    real best_error = $abs(model.f0_hz(0) - 250e3);

    for (int code = 1; code < 64; code++) begin
      real error = $abs(model.f0_hz(code) - 250e3);

      if (error < best_error) begin
        best = code;
        best_error = error;
      end
    end
    return best;
  endfunction

  // Watch the switch controls
  always @* if (ina === 1'b1 && inb === 1'b1) overlaps = overlaps + 1;

  // Count the calibrator's awake cycles, and flag a trial that it sleeps through or starts within the wake
  // A search's trial waits for the 48-cycle wake, a slot's for SETTLE_CYCLES.
  always @(posedge clk) begin
    if (sleep && (!az || ina || inb || strobe)) sleep_faults = sleep_faults + 1;
    if (!az && awake_cycles < (lock ? dut.SETTLE_CYCLES : 48)) sleep_faults = sleep_faults + 1;
    awake_cycles = sleep ? 0 : awake_cycles + 1;
  end

  // Check that the calibrator wakes after lock only in a slot
  // retune_seen holds retune at this edge and the three before. A slot wakes the calibrator two edges after
  // the first edge that sees retune high, and puts it back to sleep two edges after the first edge that sees
  // retune low, or SETTLE_CYCLES and one trial after it woke.
  always @(posedge clk) begin : slot_watch
    logic lock_was, sleep_was;

    lock_was = lock;
    sleep_was = sleep;
    retune_seen = {retune_seen[2:0], retune};
    #1;
    if (lock_was && lock) begin
      if (sleep_was && !sleep) begin
        wake_edge = edges;
        slot_open = 1'b1;
        if (!retune_seen[2] || retune_seen[3]) slot_faults = slot_faults + 1;
      end
      if (!sleep && (!slot_open || !retune_seen[2] || edges - wake_edge >= dut.SETTLE_CYCLES + dut.TRIAL_CYCLES))
        slot_faults = slot_faults + 1;
      if (!sleep_was && sleep && retune_seen[2] && edges - wake_edge != dut.SETTLE_CYCLES + dut.TRIAL_CYCLES)
        slot_faults = slot_faults + 1;
    end
    if (sleep || !lock) slot_open = 1'b0;
  end

  // Check the replica parked at the held code after lock
  // The replica's code leads the filter's by one cycle, as both come from the same decision.
  always @(posedge clk) begin : park_watch
    logic sleep_was;
    logic [5:0] replica_was;

    sleep_was = sleep;
    replica_was = code_rep;
    #1;
    if (lock && sleep_was && replica_was != code_main) park_faults = park_faults + 1;
  end

  // Check that the filter runs at each search trial's code
  always @(posedge strobe) begin
    #1;
    if (!lock) begin
      search_trials = search_trials + 1;
      if (code_main != code_rep) follow_faults = follow_faults + 1;
    end
  end

  // Check that the filter's code moves before lock only on the replica's edge
  // The exception is the load of code 32 with the replica parked, as a search wakes.
  always @(posedge clk) begin : move_watch_search
    logic [5:0] filter_was, replica_was;
    bit with_replica, to_wake;

    filter_was = code_main;
    replica_was = code_rep;
    #1;
    with_replica = code_main == code_rep && code_rep != replica_was;
    to_wake = rst && code_main == 6'd32;
    if (!lock && !pd && code_main != filter_was && !with_replica && !to_wake) move_faults = move_faults + 1;
  end

  // Record the held code's moves and the trial codes after lock
  always @(posedge clk) begin : move_watch
    logic lock_was;

    lock_was = lock;
    #1;
    if (lock_was && lock && code_main != code_seen) begin
      move_edge = edges;
      moves = moves + 1;
    end
    code_seen = code_main;
  end

  always @(posedge strobe) begin
    #1;
    if (lock) slot_codes.push_back(code_rep);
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

  // Hold retune high for a number of cycles from between two edges, then low for GAP_CYCLES
  // The gap arms the next rise, and covers a move that lands after retune falls, as the synchroniser sees
  // the fall two cycles late and the filter's code follows the decision by a cycle.
  task automatic run_slot(input int cycles);
    @(negedge clk);
    retune = 1'b1;
    rise_edge = edges;
    repeat (cycles) @(negedge clk);
    retune = 1'b0;
    repeat (GAP_CYCLES) @(negedge clk);
  endtask

  // Expected trial code of the n-th trial of a run, counted from 0
  function automatic int trial_code(input int held, input int n);
    return n % 2 == 1 && held < 63 ? held + 1 : held;
  endfunction

  // Check the trial codes of a run of slots
  task automatic check_trials(input int held, input int count, input string name);
    bit alternating;

    alternating = slot_codes.size() == count;
    foreach (slot_codes[n]) if (slot_codes[n] != trial_code(held, n)) alternating = 1'b0;
    check(alternating, $sformatf("%s: %0d trials at codes %s, expected %0d alternating from %0d", name,
                                 slot_codes.size(), trial_list(), count, held));
  endtask

  // List the recorded trial codes
  function automatic string trial_list();
    string text = "";
    foreach (slot_codes[n]) text = {text, n == 0 ? "" : " ", $sformatf("%0d", slot_codes[n])};
    return text;
  endfunction

  // Tell whether there were trials and all ran at one code
  function automatic bit all_trials_at(input int code);
    if (slot_codes.size() == 0) return 1'b0;
    foreach (slot_codes[n]) if (slot_codes[n] != code) return 1'b0;
    return 1'b1;
  endfunction

  // Run full slots, and check that the last decides a move of one step, which the next slot makes as it starts
  // A move away from an end starts with a trial at the end code that calls toward the range, which clears the
  // flag after the first slot.
  task automatic expect_move(input int held, input int step, input int count, input string name);
    logic flag;

    flag = limit && held != 0 && held != 63;
    slot_codes.delete();
    for (int slot = 1; slot <= count; slot++) begin
      run_slot(SLOT_CYCLES);
      check(code_main == 6'(held) && lock,
            $sformatf("%s: code %0d and lock %b after slot %0d from %0d", name, code_main, lock, slot, held));
      check(limit == flag, $sformatf("%s: limit %b after slot %0d", name, limit, slot));
      check(dut.pending == (slot == count) && (slot < count || dut.down == (step < 0)),
            $sformatf("%s: move pending %b after slot %0d", name, dut.pending, slot));
    end
    check_trials(held, count, name);
  endtask

  // Pulse retune for full slots with short gaps, whatever the sequencer's state
  task automatic pulse_slots(input int count);
    repeat (count) begin
      @(negedge clk);
      retune = 1'b1;
      repeat (SLOT_CYCLES) @(negedge clk);
      retune = 1'b0;
      repeat (3) @(negedge clk);
    end
  endtask

  // Start a slot and cut it in its settling, which makes a pending move and counts no trial
  task automatic apply_move(input int code, input string name);
    run_slot(dut.SETTLE_CYCLES - 1);
    check(code_main == 6'(code) && !dut.pending && lock,
          $sformatf("%s: code %0d and move pending %b after a slot's start, expected %0d", name, code_main, dut.pending, code));
  endtask

  // Run full slots that must leave the code and the flag alone
  task automatic expect_stay(input int held, input int count, input string name);
    logic flag;

    flag = limit;
    slot_codes.delete();
    repeat (count) run_slot(SLOT_CYCLES);
    check(code_main == 6'(held) && limit == flag && lock,
          $sformatf("%s: code %0d and limit %b after %0d slots, expected %0d and %b", name, code_main, limit, count, held, flag));
    check_trials(held, count, name);
  endtask

  // Run full slots at an end of the range, and check that the flag rises only at the last
  task automatic expect_flag(input int held, input string name);
    slot_codes.delete();
    for (int slot = 1; slot <= dut.AGREE_TRIALS; slot++) begin
      run_slot(SLOT_CYCLES);
      check(code_main == 6'(held) && limit == (slot == dut.AGREE_TRIALS),
            $sformatf("%s: code %0d and limit %b after slot %0d", name, code_main, limit, slot));
    end
    check_trials(held, dut.AGREE_TRIALS, name);
  endtask

  // Drop en, then calibrate to a target
  task automatic recalibrate(input int target_code, input string name);
    stop_calibration($sformatf("before %s", name));
    calibrate(target_code, 0.0, name);
  endtask

  // Count the trials and awake cycles over a stretch with the code and lock unchanged
  task automatic expect_quiet(input int cycles, input string name);
    logic [5:0] held;
    logic locked;
    int awake;

    held = code_main;
    locked = lock;
    awake = 0;
    slot_codes.delete();
    repeat (cycles) begin
      @(posedge clk);
      #1;
      if (!sleep) awake++;
    end
    check(awake == 0 && slot_codes.size() == 0 && code_main == held && lock == locked,
          $sformatf("%s: %0d awake cycles, %0d trials, code %0d, lock %b", name, awake, slot_codes.size(), code_main, lock));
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

    // Pulse retune through a calibration, then hold it high over lock
    $display("retune during a calibration");
    stop_calibration("before retune during a calibration");
    fork
      begin
        repeat (20) @(negedge clk);
        repeat (5) begin
          retune = 1'b1;
          repeat (7) @(negedge clk);
          retune = 1'b0;
          repeat (9) @(negedge clk);
        end
        retune = 1'b1;
      end
    join_none
    calibrate(30, 0.0, "retune pulsed, then high over lock");
    expect_quiet(2 * SLOT_CYCLES, "retune high since before lock");
    @(negedge clk);
    retune = 1'b0;
    expect_quiet(SLOT_CYCLES, "retune low after lock");
    slot_codes.delete();
    run_slot(SLOT_CYCLES);
    check(slot_codes.size() == 1 && slot_codes[0] == 30 && code_main == 6'd30,
          $sformatf("first rise after lock runs one trial at the held code, %0d trials", slot_codes.size()));

    // Pulse retune through a calibration, low at lock
    stop_calibration("before retune pulsed during a calibration");
    fork
      begin
        repeat (30) @(negedge clk);
        retune = 1'b1;
        repeat (60) @(negedge clk);
        retune = 1'b0;
      end
    join_none
    calibrate(31, 0.0, "retune pulsed during the calibration");
    expect_quiet(2 * SLOT_CYCLES, "retune low at lock after a pulse in the calibration");

    // Toggle retune with en low after a lock, then in power-down
    $display("retune with lock low");
    stop_calibration("before retune with en low");
    fork
      pulse_slots(6);
    join_none
    expect_quiet(6 * (SLOT_CYCLES + 4) + 4, "retune with en low");
    check(!lock && code_main == 6'd31 && code_rep == 6'd32 && az && rst && hold && sleep,
          "en low: code held, replica parked at 32, calibrator asleep after retune");
    @(negedge clk);
    pd = 1'b1;
    #1;
    fork
      pulse_slots(3);
    join_none
    expect_quiet(3 * (SLOT_CYCLES + 4) + 4, "retune in power-down");
    check(!lock && code_main == 6'd32 && code_rep == 6'd32 && sleep, "pd: code 32, calibrator asleep after retune");
    @(negedge clk);
    pd = 1'b0;
    repeat (2) @(posedge clk);

    // Drop en in a slot's settling, and in a slot that would move the code
    $display("en and pd during a slot");
    calibrate(30, 0.0, "before a slot cut by en");
    load_table(21.0 + 33.0);
    @(negedge clk);
    retune = 1'b1;
    repeat (10) @(negedge clk);
    check(!sleep && lock, "calibrator awake in the slot's settling");
    en = 1'b0;
    #1;
    check(!lock && sleep && code_main == 6'd30 && !limit, "en low in a slot's settling: lock low, code held, asleep at once");
    check(code_rep == 6'd32 && az && rst && hold && !ina && !inb && !chop && !strobe, "en low in a slot's settling: replica parked at once");
    repeat (3) @(posedge clk);
    #1;
    check(!lock && sleep && code_main == 6'd30, "en low in a slot: code held after");
    @(negedge clk);
    retune = 1'b0;
    calibrate(33, 0.0, "after a slot cut by en");
    load_table(21.0 + 36.0);
    repeat (dut.AGREE_TRIALS - 1) run_slot(SLOT_CYCLES);
    check(code_main == 6'd33, "no move before the last agreeing trial");
    @(negedge clk);
    retune = 1'b1;
    repeat (40) @(negedge clk);
    check(!sleep && !rst && lock, "replica integrating in the slot's trial");
    en = 1'b0;
    #1;
    check(!lock && sleep && code_main == 6'd33, "en low in a slot's trial: lock low, code held, asleep at once");
    check(code_rep == 6'd32 && az && rst && hold && !ina && !inb && !chop && !strobe, "en low in a slot's trial: replica parked at once");
    repeat (SLOT_CYCLES) @(posedge clk);
    #1;
    check(!lock && code_main == 6'd33, "code held with en low after the slot's decision time");
    @(negedge clk);
    retune = 1'b0;

    // Power down in a slot, with limit high from the search
    calibrate(70, 0.0, "before a slot cut by pd");
    load_table(21.0 + 60.0);
    @(negedge clk);
    retune = 1'b1;
    repeat (30) @(negedge clk);
    check(!sleep && lock && limit, "calibrator awake in the slot, limit high");
    pd = 1'b1;
    #1;
    check(!lock && sleep && code_main == 6'd32 && !limit, "pd in a slot: lock low, code 32, limit low, asleep at once");
    check(code_rep == 6'd32 && az && rst && hold && !ina && !inb && !chop && !strobe, "pd in a slot: replica parked at once");
    @(negedge clk);
    retune = 1'b0;
    pd = 1'b0;
    en = 1'b0;
    repeat (2) @(posedge clk);

    // Move the held code up and down one step a run
    $display("slots moving the code one step after a run of agreeing trials");
    calibrate(30, 0.0, "before the slots");
    load_table(21.0 + 33.0);
    for (int code = 30; code < 33; code++) expect_move(code, 1, dut.AGREE_TRIALS, $sformatf("up from %0d", code));
    expect_stay(33, 2 * dut.AGREE_TRIALS, "at the nearest code above");

    // Count the last fast call of the stay towards the first run down
    load_table(21.0 + 30.0);
    expect_move(33, -1, dut.AGREE_TRIALS - 1, "down from 33 after the stay");
    for (int code = 32; code > 30; code--) expect_move(code, -1, dut.AGREE_TRIALS, $sformatf("down from %0d", code));
    expect_stay(30, 2 * dut.AGREE_TRIALS, "at the nearest code below");

    // Break a run with a fast call, so that the next run needs its full count
    $display("a run broken by a disagreeing trial");
    load_table(21.0 + 33.0);
    expect_stay(30, 2, "start of a run up");
    load_table(21.0 + 30.0);
    expect_stay(30, 2, "run broken at the upper code");
    load_table(21.0 + 33.0);
    expect_move(30, 1, dut.AGREE_TRIALS, "up after the broken run");

    // Cut slots short of their decision, from a fresh run and within a run
    $display("short slots keep the vote");
    // Cut slots in the settling and in the trial, the last just before its decision
    short_cycles = '{1, 2, 3, 10, dut.SETTLE_CYCLES - 1, dut.SETTLE_CYCLES, dut.SETTLE_CYCLES + 11, dut.SETTLE_CYCLES + 25};
    slot_codes.delete();
    foreach (short_cycles[k]) run_slot(short_cycles[k]);
    check(code_main == 6'd31 && lock, $sformatf("code %0d after short slots, expected 31", code_main));
    check(all_trials_at(31),
          $sformatf("short slots at the run's first trial code 31, codes %s", trial_list()));
    expect_move(31, 1, dut.AGREE_TRIALS, "full run after short slots");
    slot_codes.delete();
    repeat (2) run_slot(SLOT_CYCLES);
    foreach (short_cycles[k]) run_slot(short_cycles[k]);
    run_slot(SLOT_CYCLES);
    check(code_main == 6'd32 && !dut.pending, $sformatf("code %0d after three full slots around short ones, expected 32", code_main));
    run_slot(SLOT_CYCLES);
    check(code_main == 6'd32 && dut.pending && !dut.down, "move up decided after four full slots around short ones");

    // Lengthen a slot one cycle at a time until it decides a move, then time the move in the next slot
    $display("shortest slot that keeps its update");
    load_table(21.0 + 36.0);
    repeat (dut.AGREE_TRIALS - 1) run_slot(SLOT_CYCLES);
    check(code_main == 6'd33 && !dut.pending, "no move decided before the sweep");
    slot_codes.delete();
    shortest = 0;
    for (int cycles = 1; cycles <= SLOT_CYCLES && shortest == 0; cycles++) begin
      run_slot(cycles);
      if (dut.pending) shortest = cycles;
    end
    check(all_trials_at(34),
          $sformatf("every trial of the sweep at the run's last trial code 34, codes %s", trial_list()));
    run_slot(SLOT_CYCLES);
    $display("slot_min_cycles = %0d", shortest);
    $display("slot_move_cycles = %0d", shortest > 0 ? move_edge - rise_edge : -1);
    check(shortest > 0 && shortest <= SLOT_CYCLES && code_main == 6'd34,
          $sformatf("shortest slot %0d cycles with code %0d, expected at most %0d and 34", shortest, code_main, SLOT_CYCLES));
    check(shortest > 0 && move_edge - rise_edge <= 4,
          $sformatf("code moved %0d cycles after the next retune rose, expected at most 4", move_edge - rise_edge));

    // Hold code 0 with code 0 fast, then move off it
    $display("slots at both ends of the range");
    stop_calibration("before the low end");
    calibrate(2, 0.0, "before the low end");
    load_table(21.0 - 6.0);
    expect_move(2, -1, dut.AGREE_TRIALS, "down from 2");
    expect_move(1, -1, dut.AGREE_TRIALS, "down from 1");
    expect_flag(0, "held at code 0");
    expect_stay(0, 2 * dut.AGREE_TRIALS, "still at code 0");
    load_table(21.0 + 3.0);
    expect_move(0, 1, dut.AGREE_TRIALS, "off code 0");
    apply_move(1, "off code 0");

    // Hold code 63, then move off it
    stop_calibration("before the high end");
    calibrate(61, 0.0, "before the high end");
    load_table(21.0 + 70.0);
    expect_move(61, 1, dut.AGREE_TRIALS, "up from 61");
    expect_move(62, 1, dut.AGREE_TRIALS, "up from 62");
    expect_flag(63, "held at code 63");
    expect_stay(63, 2 * dut.AGREE_TRIALS, "still at code 63");
    load_table(21.0 + 60.0);
    expect_move(63, -1, dut.AGREE_TRIALS, "off code 63");
    apply_move(62, "off code 63");

    // Clear the search's flag by a move
    stop_calibration("before slots after a search flagged at 63");
    calibrate(70, 0.0, "search flagged at 63");
    load_table(21.0 + 61.0);
    expect_move(63, -1, dut.AGREE_TRIALS, "off code 63 after the search");
    apply_move(62, "off code 63 after the search");
    stop_calibration("before slots after a search flagged at 0");
    calibrate(-6, 0.0, "search flagged at 0");
    load_table(21.0 + 2.0);
    expect_move(0, 1, dut.AGREE_TRIALS, "off code 0 after the search");
    apply_move(1, "off code 0 after the search");

    // Clear the search's flag at code 0 when the target comes back to code 0
    stop_calibration("before a target back at code 0");
    calibrate(-6, 0.0, "search flagged at 0 again");
    load_table(21.0);
    slot_codes.delete();
    run_slot(SLOT_CYCLES);
    check(code_main == 6'd0 && !limit, $sformatf("code %0d and limit %b after a slow trial at code 0, expected 0 and 0", code_main, limit));
    run_slot(SLOT_CYCLES);
    expect_stay(0, 2 * dut.AGREE_TRIALS, "target at code 0");

    // Drift gm down by a fifth and back, one step a slot
    $display("gm drifting over %0d slots", DRIFT_SLOTS);
    stop_calibration("before the drift");
    calibrate(20, 0.0, "before the drift");
    moves = 0;
    worst_lsb = 0;
    peak_code = 20;
    for (int slot = 1; slot <= DRIFT_SLOTS; slot++) begin
      int nearest;

      scale = 1.0 - 0.2 * (slot <= DRIFT_SLOTS / 2 ? slot : DRIFT_SLOTS - slot) / (DRIFT_SLOTS / 2.0);
      load_table(41.0 / scale);
      run_slot(SLOT_CYCLES);
      nearest = nearest_code();
      if (nearest > peak_code) peak_code = nearest;
      if ($abs(int'(code_main) - nearest) > worst_lsb) worst_lsb = $abs(int'(code_main) - nearest);
    end
    load_table(41.0);
    repeat (2 * dut.AGREE_TRIALS) run_slot(SLOT_CYCLES);
    if (dut.pending) apply_move(dut.down ? int'(code_main) - 1 : int'(code_main) + 1, "after the drift");
    $display("drift: nearest code up to %0d, %0d moves, held code at most %0d LSB from it", peak_code, moves, worst_lsb);
    check(peak_code >= 28 && worst_lsb <= 1, $sformatf("held code %0d LSB from the nearest, nearest up to %0d", worst_lsb, peak_code));
    check(code_main == 6'd20 && moves == 2 * (peak_code - 20) && lock,
          $sformatf("code %0d after %0d moves, expected 20 after %0d", code_main, moves, 2 * (peak_code - 20)));

    // Check the switch controls
    $display("switch control timing");
    check(overlaps == 0, $sformatf("ina and inb high together %0d times", overlaps));
    check(sleep_faults == 0, $sformatf("%0d cycles of a trial with the calibrator asleep, within its 48-cycle wake or a slot's settling", sleep_faults));
    check(slot_faults == 0, $sformatf("%0d cycles with the calibrator awake after lock outside a slot, or a slot of the wrong length", slot_faults));
    check(search_trials > 0 && follow_faults == 0,
          $sformatf("%0d of %0d search trials with the filter off the trial code", follow_faults, search_trials));
    check(move_faults == 0, $sformatf("%0d moves of the filter's code before lock apart from the replica's", move_faults));
    check(park_faults == 0, $sformatf("%0d cycles with the replica not parked at the held code after lock", park_faults));
    check(windows > 0 && parks >= windows && window_faults == 0,
          $sformatf("%0d faults in %0d windows with %0d parks: auto-zero ending two cycles before the short, halves of 8 cycles, one parked cycle, shared edges", window_faults, windows, parks));

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule

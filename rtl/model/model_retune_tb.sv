// Background retune of the model with trial noise

`timescale 1ns / 1ps

module model_retune_tb;

  localparam real HALF_PERIOD = 31.25;
  localparam int LOCK_LIMIT = 400;
  localparam int SLOT_CYCLES = 48;
  localparam int GAP_CYCLES = 4;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       pd = 1'b1;
  logic       retune = 1'b0;
  logic       cmp;
  logic [5:0] code_main, code_rep;
  logic       az, rst, hold, ina, inb, chop, strobe, lock, limit, sleep;
  string      path;
  real        sigma_uv, drift_pct;
  int         seed, slots;

  cobtune_fsm sequencer (.*);
  cobtune_model model (.code_rep, .rst, .hold, .ina, .inb, .chop, .strobe, .cmp);

  always #HALF_PERIOD clk = ~clk;

  initial begin
    if (!$value$plusargs("params=%s", path)) $fatal(1, "model_retune_tb: no +params=FILE");
    if (!$value$plusargs("sigma_uv=%f", sigma_uv)) $fatal(1, "model_retune_tb: no +sigma_uv=NUMBER");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "model_retune_tb: no +seed=NUMBER");
    if (!$value$plusargs("slots=%d", slots)) $fatal(1, "model_retune_tb: no +slots=NUMBER");
    if (!$value$plusargs("drift_pct=%f", drift_pct)) $fatal(1, "model_retune_tb: no +drift_pct=NUMBER");
    model.load(path);
    model.noise(sigma_uv * 1.0e-6, seed);

    // Wake and lock once
    repeat (4) @(posedge clk);
    @(negedge clk);
    pd = 1'b0;
    en = 1'b1;
    for (int cycle = 0; cycle < LOCK_LIMIT && !lock; cycle++) @(posedge clk);
    if (!lock) $fatal(1, "model_retune_tb: no lock in %0d cycles", LOCK_LIMIT);
    #1;
    $display("lock %0d %0d %.6e", code_main, limit, model.f0_hz(code_main));

    // Run the slots, the gm tables drifting linearly to their last scale
    // Each slot must wake the calibrator and let it sleep again before retune falls, or its update was lost.
    for (int slot = 1; slot <= slots; slot++) begin
      bit woke, slept;

      model.scale_gm(1.0 + drift_pct / 100.0 * slot / slots);
      woke = 1'b0;
      slept = 1'b0;
      @(negedge clk);
      retune = 1'b1;
      repeat (SLOT_CYCLES) begin
        @(negedge clk);
        if (!sleep) woke = 1'b1;
        else if (woke) slept = 1'b1;
      end
      if (!lock || !slept) $fatal(1, "model_retune_tb: slot %0d ran no whole update in %0d cycles", slot, SLOT_CYCLES);
      retune = 1'b0;
      repeat (GAP_CYCLES) @(negedge clk);
      $display("slot %0d %0d %0d %.6e", slot, code_main, limit, model.f0_hz(code_main));
    end
    $finish(0);
  end

endmodule

// Repeated wake-ups of the model with trial noise, over one code

`timescale 1ns / 1ps

module model_noise_tb;

  localparam real HALF_PERIOD = 31.25;
  localparam int LOCK_LIMIT = 400;
  localparam int BRACKET_STEPS = 40;
  localparam real BRACKET_RATIO = 1.01;
  localparam int SEARCH_STEPS = 40;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       pd = 1'b1;
  logic       retune = 1'b0;
  logic       cmp;
  logic [5:0] code_main, code_rep;
  logic       az, rst, hold, ina, inb, chop, strobe, lock, limit, sleep;
  string      path;
  real        sigma_uv, sigma, fast_scale, slow_scale, fraction, scale, quiet_f0;
  int         seed, wakes, positions, quiet, found;

  cobtune_fsm sequencer (.*);
  cobtune_model model (.code_rep, .rst, .hold, .ina, .inb, .chop, .strobe, .cmp);

  always #HALF_PERIOD clk = ~clk;

  // Wake, lock and power down again
  task automatic wake_up(output int code);
    repeat (4) @(posedge clk);
    @(negedge clk);
    pd = 1'b0;
    en = 1'b1;
    for (int cycle = 0; cycle < LOCK_LIMIT && !lock; cycle++) @(posedge clk);
    if (!lock) $fatal(1, "model_noise_tb: no lock in %0d cycles", LOCK_LIMIT);
    #1;
    code = code_main;
    @(negedge clk);
    pd = 1'b1;
    en = 1'b0;
  endtask

  // Lock without noise at one scale
  task automatic quiet_lock(input real factor, output int code);
    model.scale_gm(factor);
    model.trial_sigma = 0.0;
    wake_up(code);
    model.trial_sigma = sigma;
  endtask

  // Find the scale at which the noiseless lock leaves the quiet code
  // Scaling every gm by one factor scales the replica's ramp by it exactly, since the replica is linear,
  // so the bound is where the scaled ramp at the neighbouring code meets the threshold.
  task automatic boundary(input real ratio, output real bound);
    real kept, moved;
    int  code;

    kept = 1.0;
    moved = ratio;
    quiet_lock(moved, code);
    for (int step = 0; step < BRACKET_STEPS && code == quiet; step++) begin
      kept = moved;
      moved = moved * ratio;
      quiet_lock(moved, code);
    end
    if (code == quiet) $fatal(1, "model_noise_tb: the lock stays at code %0d over a gm scale of %.3f", quiet, moved);
    repeat (SEARCH_STEPS) begin
      quiet_lock(0.5 * (kept + moved), code);
      if (code == quiet) kept = 0.5 * (kept + moved);
      else moved = 0.5 * (kept + moved);
    end
    bound = 0.5 * (kept + moved);
  endtask

  initial begin
    if (!$value$plusargs("params=%s", path)) $fatal(1, "model_noise_tb: no +params=FILE");
    if (!$value$plusargs("sigma_uv=%f", sigma_uv)) $fatal(1, "model_noise_tb: no +sigma_uv=NUMBER");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "model_noise_tb: no +seed=NUMBER");
    if (!$value$plusargs("positions=%d", positions)) $fatal(1, "model_noise_tb: no +positions=NUMBER");
    if (!$value$plusargs("wakes=%d", wakes)) $fatal(1, "model_noise_tb: no +wakes=NUMBER");
    if (positions < 1 || wakes < 1) $fatal(1, "model_noise_tb: %0d positions of %0d wake-ups", positions, wakes);
    model.load(path);
    sigma = sigma_uv * 1.0e-6;
    model.noise(sigma, seed);

    // Lock without noise at the loaded tables
    quiet_lock(1.0, quiet);
    $display("quiet %0d %.6e", quiet, model.f0_hz(quiet));
    if (quiet == 0 || quiet == 63) $fatal(1, "model_noise_tb: the noiseless lock is at code %0d, an end of the range", quiet);

    // Bound the quiet code's span of gm scales
    boundary(BRACKET_RATIO, fast_scale);
    boundary(1.0 / BRACKET_RATIO, slow_scale);
    $display("bounds %.9f %.9f", fast_scale, slow_scale);

    // Step the balance point across the code
    // The replica's ramp at a balance point between two codes is taken as linear in the code, so the
    // inverse of the scale steps evenly from the fast bound, balance at the quiet code, to the slow one.
    for (int position = 0; position < positions; position++) begin
      fraction = (position + 0.5) / positions;
      scale = 1.0 / ((1.0 - fraction) / fast_scale + fraction / slow_scale);
      quiet_lock(scale, found);
      quiet_f0 = model.f0_hz(found);
      $display("position %0d %.6f %.9f %0d %.6e", position, fraction, scale, found, quiet_f0);
      for (int wake = 0; wake < wakes; wake++) begin
        wake_up(found);
        $display("wake %0d %0d %0d %.6e", position, wake, found, model.f0_hz(found));
      end
    end
    $finish(0);
  end

endmodule

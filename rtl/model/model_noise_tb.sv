// Repeated wake-ups of the model with trial noise

`timescale 1ns / 1ps

module model_noise_tb;

  localparam real HALF_PERIOD = 31.25;
  localparam int LOCK_LIMIT = 400;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       pd = 1'b1;
  logic       cmp;
  logic [5:0] code_main, code_rep;
  logic       az, rst, hold, ina, inb, chop, strobe, lock, limit, sleep;
  string      path;
  real        sigma_uv;
  int         seed, wakes;

  cobtune_fsm sequencer (.*);
  cobtune_model model (.code_rep, .rst, .hold, .ina, .inb, .chop, .strobe, .cmp);

  always #HALF_PERIOD clk = ~clk;

  initial begin
    if (!$value$plusargs("params=%s", path)) $fatal(1, "model_noise_tb: no +params=FILE");
    if (!$value$plusargs("sigma_uv=%f", sigma_uv)) $fatal(1, "model_noise_tb: no +sigma_uv=NUMBER");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "model_noise_tb: no +seed=NUMBER");
    if (!$value$plusargs("wakes=%d", wakes)) $fatal(1, "model_noise_tb: no +wakes=NUMBER");
    model.load(path);
    model.noise(sigma_uv * 1.0e-6, seed);

    // Wake, lock and power down again
    for (int wake = 0; wake < wakes; wake++) begin
      repeat (4) @(posedge clk);
      @(negedge clk);
      pd = 1'b0;
      en = 1'b1;
      for (int cycle = 0; cycle < LOCK_LIMIT && !lock; cycle++) @(posedge clk);
      if (!lock) $fatal(1, "model_noise_tb: no lock in %0d cycles", LOCK_LIMIT);
      #1;
      $display("wake %0d %0d %.6e", wake, code_main, model.f0_hz(code_main));
      @(negedge clk);
      pd = 1'b1;
      en = 1'b0;
    end
    $finish(0);
  end

endmodule

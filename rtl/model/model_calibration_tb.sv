// Calibration of the model by the sequencer

`timescale 1ns / 1ps

module model_calibration_tb;

  localparam real HALF_PERIOD = 31.25;
  localparam int LOCK_LIMIT = 400;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       pd = 1'b1;
  logic       retune = 1'b0;
  logic       cmp;
  logic [5:0] code_main, code_rep;
  logic       az, rst, hold, ina, inb, chop, strobe, lock, limit, sleep;
  string      path;

  cobtune_fsm sequencer (.*);
  cobtune_model model (.code_rep, .rst, .hold, .ina, .inb, .chop, .strobe, .cmp);

  always #HALF_PERIOD clk = ~clk;

  initial begin
    if (!$value$plusargs("params=%s", path)) $fatal(1, "model_calibration_tb: no +params=FILE");
    model.load(path);

    // Wake with pd and en on one edge
    repeat (4) @(posedge clk);
    @(negedge clk);
    pd = 1'b0;
    en = 1'b1;
    for (int cycle = 0; cycle < LOCK_LIMIT && !lock; cycle++) @(posedge clk);
    if (!lock) $fatal(1, "model_calibration_tb: no lock in %0d cycles", LOCK_LIMIT);
    #1;
    $display("model_code %0d", code_main);
    $display("model_f0 %.6e", model.f0_hz(code_main));
    $finish(0);
  end

endmodule

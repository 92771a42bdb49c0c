// Model sweep over the codes

`timescale 1ns / 1ps

module model_sweep_tb;

  logic [5:0] code_rep = 6'd32;
  logic       rst = 1'b1;
  logic       cmp;
  string      path;

  cobtune_model model (.code_rep, .rst, .hold(1'b1), .ina(1'b0), .inb(1'b0), .chop(1'b0), .strobe(1'b0), .cmp);

  initial begin
    if (!$value$plusargs("params=%s", path)) $fatal(1, "model_sweep_tb: no +params=FILE");
    model.load(path);

    // Print f0 at every code
    for (int code = 0; code < 64; code++)
      $display("f0 %0d %.6e", code, model.f0_hz(code));
    $finish(0);
  end

endmodule

// Real-number model of the filter and the replica

`timescale 1ns / 1ps

module cobtune_model (
  input  logic [5:0] code_rep,
  input  logic       rst,
  input  logic       hold,
  input  logic       ina,
  input  logic       inb,
  input  logic       chop,
  input  logic       strobe,
  output logic       cmp
);

  localparam real STEP_NS = 1.0;
  localparam real PI = 3.141592653589793;
  localparam real THRESHOLD_UNITS = 22.0;
  localparam real STEP_UNITS = 14.0;

  // Block figures at one corner, from the block simulations
  // main is the drawn integrator (gm_in and gm_2), fb the schematic cell of gm_fb, damp that of gm_q.
  real gm_main[64], gm_fb[64], gm_damp[64];     // differential gm at 1 kHz, S
  real lag_main[64], lag_fb[64], lag_damp[64];  // phase lag of gm at 250 kHz, rad
  real g_main[64], g_fb[64], g_damp[64];        // output conductance a side, S
  real gm_rep[64];    // large-signal gm of the replica at the step
  real g_rep[64];
  real c_node1, c_node2, c_rep;   // per side, F
  real c_swap = 0.0;              // replica's own output node a side, chopper open, F
  real c_ramp;                    // replica's nodes a side over a trial's range, from a charge ramp, F
  real v_step;                    // differential step at the taps, V
  real v_drive;                   // the step as the replica's gates see it over a phase, V

  real v_rep;         // replica differential voltage, V
  logic chop_before = 1'b0;
  bit  loaded = 1'b0;
  real loaded_main[64], loaded_fb[64], loaded_damp[64], loaded_rep[64];

  // Trial noise, referred to the comparator's input
  real trial_sigma = 0.0;   // V rms
  int  trial_seed = 1;

  // Load the figures
  task automatic load(input string path);
    int file, code, found;
    logic [8*16-1:0] name;
    real value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cobtune_model: cannot open %s", path);
    while (!$feof(file)) begin
      found = $fscanf(file, "%s %d %f\n", name, code, value);
      if (found != 3) $fatal(1, "cobtune_model: unreadable line in %s", path);
      if (code < 0 || code > 63) $fatal(1, "cobtune_model: code %0d out of range in %s", code, path);
      case (name)
        "gm_main": gm_main[code] = value;
        "gm_fb":   gm_fb[code] = value;
        "gm_damp": gm_damp[code] = value;
        "lag_main": lag_main[code] = value;
        "lag_fb":  lag_fb[code] = value;
        "lag_damp": lag_damp[code] = value;
        "g_main":  g_main[code] = value;
        "g_fb":    g_fb[code] = value;
        "g_damp":  g_damp[code] = value;
        "gm_rep":  gm_rep[code] = value;
        "g_rep":   g_rep[code] = value;
        "c_node1": c_node1 = value;
        "c_node2": c_node2 = value;
        "c_rep":   c_rep = value;
        "c_swap":  c_swap = value;
        "c_ramp":  c_ramp = value;
        "v_step":  v_step = value;
        "v_drive": v_drive = value;
        default: $fatal(1, "cobtune_model: unknown figure %s in %s", name, path);
      endcase
    end
    $fclose(file);
    for (int index = 0; index < 64; index++) begin
      loaded_main[index] = gm_main[index];
      loaded_fb[index] = gm_fb[index];
      loaded_damp[index] = gm_damp[index];
      loaded_rep[index] = gm_rep[index];
    end
    loaded = 1'b1;
  endtask

  // Scale gm/C by scaling every gm table from its loaded value
  task automatic scale_gm(input real factor);
    for (int code = 0; code < 64; code++) begin
      gm_main[code] = factor * loaded_main[code];
      gm_fb[code] = factor * loaded_fb[code];
      gm_damp[code] = factor * loaded_damp[code];
      gm_rep[code] = factor * loaded_rep[code];
    end
  endtask

  // Natural frequency of the biquad at one code, Hz
  // H(s) = gm_in gm_2 / ((s C1 + g1)(s C2 + g2 + gm_q) + gm_2 gm_fb), read at its 90-degree point.
  // Each gm lags by a delay tau = lag / (2 pi 250 kHz), so the point is found by bisection.
  function automatic real phase_error(input int code, input real w);
    real tau_main, tau_fb, tau_damp, g1, g2, re_a, im_a, re_b, im_b, re_d, im_d;

    tau_main = lag_main[code] / (2.0 * PI * 250e3);
    tau_fb = lag_fb[code] / (2.0 * PI * 250e3);
    tau_damp = lag_damp[code] / (2.0 * PI * 250e3);
    g1 = g_main[code] + g_fb[code];
    g2 = g_main[code] + g_damp[code];

    // D = (jw C1 + g1)(jw C2 + g2 + gm_q e^-jw tau_q) + gm_2 gm_fb e^-jw (tau_2 + tau_fb)
    re_a = g1;
    im_a = w * c_node1;
    re_b = g2 + gm_damp[code] * $cos(w * tau_damp);
    im_b = w * c_node2 - gm_damp[code] * $sin(w * tau_damp);
    re_d = re_a * re_b - im_a * im_b + gm_main[code] * gm_fb[code] * $cos(w * (tau_main + tau_fb));
    im_d = re_a * im_b + im_a * re_b - gm_main[code] * gm_fb[code] * $sin(w * (tau_main + tau_fb));

    // The numerator gm_in gm_2 lags by 2 w tau_main
    return $atan2(im_d, re_d) + 2.0 * w * tau_main - PI / 2.0;
  endfunction

  function automatic real f0_hz(input int code);
    real low, high, middle;

    low = 0.3 * gm_main[code] / c_node1;
    high = 3.0 * gm_main[code] / c_node1;
    repeat (60) begin
      middle = 0.5 * (low + high);
      if (phase_error(code, middle) < 0.0) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high) / (2.0 * PI);
  endfunction

  // Integrate the replica
  // C_ramp dv/dt = gm_step vdrive s - g v, with s the product of the two chopper signs
  // C_ramp is the nodes' capacitance over the trial's range, and vdrive the step less the taps' sag as
  // the gates move onto them. When the output chopper swaps, each output node of the replica's own
  // transconductor joins the other side at the opposite voltage, so the charge it carries scales v by
  // (C - 2 C_swap) / C.
  always #(STEP_NS) begin
    real drive;

    if (loaded) begin
      if (rst) begin
        v_rep = 0.0;
      end else begin
        if (chop && !chop_before) v_rep = v_rep * (c_rep - 2.0 * c_swap) / c_rep;
        drive = hold ? 0.0 : (ina ? v_drive : (inb ? -v_drive : 0.0));
        if (chop) drive = -drive;
        v_rep = v_rep + STEP_NS * 1e-9 * (gm_rep[code_rep] * drive - g_rep[code_rep] * v_rep) / c_ramp;
      end
    end
    chop_before = chop;
  end

  // Set the trial noise and its seed
  task automatic noise(input real sigma, input int seed);
    trial_sigma = sigma;
    trial_seed = seed;
  endtask

  // Decide at the strobe
  // cmp high means the replica passed the threshold, so its trial code is too fast.
  initial cmp = 1'b0;

  always @(posedge strobe) begin
    real offset;

    offset = trial_sigma * $dist_normal(trial_seed, 0, 1000000) * 1.0e-6;
    cmp <= v_rep + offset > v_step * THRESHOLD_UNITS / STEP_UNITS;
  end

endmodule

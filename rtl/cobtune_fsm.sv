// Calibration sequencer

`timescale 1ps / 1ps

module cobtune_fsm (
  input  logic       clk,
  input  logic       en,
  input  logic       pd,
  input  logic       retune,
  input  logic       cmp,
  output logic [5:0] code_main,
  output logic [5:0] code_rep,
  output logic       az,
  output logic       rst,
  output logic       hold,
  output logic       ina,
  output logic       inb,
  output logic       chop,
  output logic       strobe,
  output logic       lock,
  output logic       limit,
  output logic       sleep
);

  localparam logic [5:0] MID_CODE = 6'd32;
  localparam int WAKE_CYCLES = 48;
  localparam int AZ_END = 4;
  localparam int PHASE_A_START = 6;
  localparam int PARK_CYCLE = 14;
  localparam int PHASE_B_START = 15;
  localparam int HOLD_START = 23;
  localparam int TRIAL_CYCLES = 25;
  localparam int SETTLE_CYCLES = 19;
  localparam int AGREE_TRIALS = 4;

  // Replica parked: mid code, preamp auto-zeroed, short closed, inputs on the centre tap, chopper straight
  localparam logic [12:0] PARKED = {MID_CODE, 1'b1, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0};

  // FLOOR is a seventh trial at code 0, run only when the search ends there.
  // SETTLE and UPDATE make one background update in a retune slot after lock.
  typedef enum logic [2:0] {WAKE, TRIAL, FLOOR, DONE, SETTLE, UPDATE} phase_t;

  logic       run;
  logic [1:0] wake_sync;
  logic       ready;

  phase_t     phase, phase_next;
  logic [5:0] count, count_next;
  logic [2:0] bit_index, bit_index_next;
  logic [5:0] result, result_next;
  logic [5:0] trial_next;
  logic [5:0] search_code;
  logic       beyond, beyond_next;
  logic       locked;

  logic [1:0] retune_sync;
  logic       retune_high;
  logic       armed, armed_next;
  logic       upper, upper_next;
  logic       pending, pending_next;
  logic       down, down_next;
  logic       last_cmp, last_cmp_next;
  logic [2:0] agreed, agreed_next;
  logic [5:0] update_code;

  // Synchronise the release of en and pd
  assign run = en & ~pd;

  always_ff @(posedge clk or negedge run) begin
    if (!run) wake_sync <= 2'b00;
    else      wake_sync <= {wake_sync[0], 1'b1};
  end

  assign ready = wake_sync[1];

  // Synchronise retune
  always_ff @(posedge clk or negedge ready) begin
    if (!ready) retune_sync <= 2'b00;
    else        retune_sync <= {retune_sync[0], retune};
  end

  assign retune_high = retune_sync[1];

  // Trial code of an update, alternately the held code and the next one up
  // At code 63 both trials run at 63, so that a run of slow calls holds the code there and flags it.
  assign update_code = upper_next && result_next != 6'd63 ? result_next + 6'd1 : result_next;

  // Code of a search trial, on the replica and on the filter
  assign search_code = phase_next == FLOOR ? 6'd0 : trial_next;

  // Step the sequence
  always_comb begin
    phase_next = phase;
    count_next = count + 6'd1;
    bit_index_next = bit_index;
    result_next = result;
    beyond_next = beyond;
    armed_next = armed;
    pending_next = pending;
    down_next = down;
    upper_next = upper;
    last_cmp_next = last_cmp;
    agreed_next = agreed;

    case (phase)
      WAKE: begin
        if (count == 6'(WAKE_CYCLES)) begin
          phase_next = TRIAL;
          count_next = '0;
        end
      end

      TRIAL: begin
        if (count == 6'(TRIAL_CYCLES - 1)) begin
          count_next = '0;
          if (!cmp) result_next = result | (6'd1 << bit_index);
          if (bit_index == 3'd0) phase_next = DONE;
          else bit_index_next = bit_index - 3'd1;
        end

        // Flag code 63, and try code 0 itself before flagging it
        if (phase_next == DONE) begin
          beyond_next = result_next == 6'd63;
          if (result_next == 6'd0) phase_next = FLOOR;
        end
      end

      FLOOR: begin
        if (count == 6'(TRIAL_CYCLES - 1)) begin
          count_next = '0;
          beyond_next = cmp;
          phase_next = DONE;
        end
      end

      // Start an update at each rise of retune after lock
      // A retune already high at lock, or still high after an update, waits for its next rise.
      // A move that the last run decided is made as this slot starts, so that the filter settles from
      // the code step inside the ADC's idle slot rather than as the ADC resumes.
      DONE: begin
        count_next = '0;
        if (!retune_high) begin
          armed_next = 1'b1;
        end else if (armed) begin
          phase_next = SETTLE;
          armed_next = 1'b0;
          if (pending) begin
            result_next = down ? result - 6'd1 : result + 6'd1;
            beyond_next = 1'b0;
            pending_next = 1'b0;
          end
        end
      end

      // Wake the calibrator
      SETTLE: begin
        if (count == 6'(SETTLE_CYCLES - 1)) begin
          count_next = '0;
          phase_next = UPDATE;
        end
      end

      // Run one trial and count the calls that agree in a row
      // The trials alternate between the held code and the next one up, so a run of equal calls means
      // that both codes are slow or both fast, and the held code moves one step once the run is long enough.
      UPDATE: begin
        if (count == 6'(TRIAL_CYCLES - 1)) begin
          count_next = '0;
          phase_next = DONE;
          upper_next = ~upper;
          last_cmp_next = cmp;
          agreed_next = agreed != 3'd0 && cmp == last_cmp ? agreed + 3'd1 : 3'd1;

          // Clear the flag once a trial at the end code itself calls toward the range
          if ((result == 6'd0 && !upper && !cmp) || (result == 6'd63 && cmp)) beyond_next = 1'b0;

          if (agreed_next == 3'(AGREE_TRIALS)) begin
            agreed_next = '0;
            upper_next = 1'b0;
            if (cmp ? result == 6'd0 : result == 6'd63) begin
              beyond_next = 1'b1;
            end else begin
              pending_next = 1'b1;
              down_next = cmp;
            end
          end
        end
      end

      default: count_next = count;
    endcase

    // End an update without a move when retune falls before its decision
    if ((phase == SETTLE || phase == UPDATE) && !retune_high) begin
      phase_next = DONE;
      count_next = '0;
      result_next = result;
      beyond_next = beyond;
      upper_next = upper;
      last_cmp_next = last_cmp;
      agreed_next = agreed;
      pending_next = pending;
    end

    trial_next = result_next | (6'd1 << bit_index_next);
  end

  always_ff @(posedge clk or negedge ready) begin
    if (!ready) begin
      phase <= WAKE;
      count <= '0;
      bit_index <= 3'd5;
      result <= '0;
      beyond <= 1'b0;
      armed <= 1'b0;
      pending <= 1'b0;
      down <= 1'b0;
      upper <= 1'b0;
      last_cmp <= 1'b0;
      agreed <= '0;
    end else begin
      phase <= phase_next;
      count <= count_next;
      bit_index <= bit_index_next;
      result <= result_next;
      beyond <= beyond_next;
      armed <= armed_next;
      pending <= pending_next;
      down <= down_next;
      upper <= upper_next;
      last_cmp <= last_cmp_next;
      agreed <= agreed_next;
    end
  end

  assign locked = phase == DONE || phase == SETTLE || phase == UPDATE;

  // Register the replica controls
  always_ff @(posedge clk or negedge ready) begin
    if (!ready) begin
      {code_rep, az, rst, hold, ina, inb, chop, strobe} <= PARKED;
      sleep <= 1'b1;
    end else if (phase_next == TRIAL || phase_next == FLOOR || phase_next == UPDATE) begin
      // Park the inputs for one cycle between the halves, and swap the outputs as it ends.
      // The pair's channel charge then lands half on each connection and cancels, and the window holds 16 signal cycles.
      // Auto-zero for four cycles: as it starts, the taps' common mode is kicked and the ladder's centre-tap
      // servo rings, and with low passives a two-cycle auto-zero stored the threshold while it still rang.
      // End the auto-zero two cycles before the short opens, while the inputs are still parked.
      // The comparator's far plates then move onto the shorted replica, which takes most of a cycle
      // on the drawn comparator at the slow corner, and the step taps' kick as the inputs move
      // comes after the preamp has stored its offset.
      code_rep <= phase_next == UPDATE ? update_code : search_code;
      az <= count_next < 6'(AZ_END);
      rst <= count_next < 6'(PHASE_A_START);
      hold <= count_next < 6'(PHASE_A_START) || count_next == 6'(PARK_CYCLE) || count_next >= 6'(HOLD_START);
      ina <= count_next >= 6'(PHASE_A_START) && count_next < 6'(PARK_CYCLE);
      inb <= count_next >= 6'(PHASE_B_START) && count_next < 6'(HOLD_START);
      chop <= count_next >= 6'(PHASE_B_START);
      strobe <= count_next == 6'(TRIAL_CYCLES - 1);
      sleep <= 1'b0;
    end else if (phase_next == SETTLE) begin
      // Wake the calibrator with the replica already at its trial code
      {code_rep, az, rst, hold, ina, inb, chop, strobe} <= {update_code, PARKED[6:0]};
      sleep <= 1'b0;
    end else if (phase_next == DONE) begin
      // Park the replica at the held code after lock
      // A slot then switches at most the bits between two neighbouring codes on the filter's gate line.
      {code_rep, az, rst, hold, ina, inb, chop, strobe} <= {result_next, PARKED[6:0]};
      sleep <= 1'b1;
    end else begin
      // Wake the calibrator with the wake phase
      {code_rep, az, rst, hold, ina, inb, chop, strobe} <= PARKED;
      sleep <= 1'b0;
    end
  end

  // Raise lock a cycle after the last decision
  always_ff @(posedge clk or negedge ready) begin
    if (!ready) lock <= 1'b0;
    else        lock <= locked;
  end

  // Load the main code
  // Only pd resets the main code and its flag, so that en low leaves the filter at its calibrated code.
  // The filter follows the search, because node 1's DC level depends on the code, and a step at lock from
  // code 32 to a code far below it moves the output by several percent. Each trial's code reaches the filter
  // on the replica's edge, so that the kick of both DACs on the gate line settles during the reset.
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      code_main <= MID_CODE;
      limit <= 1'b0;
    end else if (ready) begin
      if (locked) code_main <= result;
      else if (phase_next == TRIAL || phase_next == FLOOR) code_main <= search_code;
      else if (phase_next == WAKE) code_main <= MID_CODE;
      limit <= locked && beyond;
    end
  end

endmodule

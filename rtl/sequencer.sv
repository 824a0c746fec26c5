// Start-up sequencer and code controller
`timescale 1ns/1ps

module sequencer #(
  // Four times P less the mirror's own insertion, in quarter taps
  parameter int HOLD_OFFSET = 1,
  // Loop delay outside both codes (refbuf, cdl and mirror at code 0, fbbuf), in quarter taps
  parameter int INSERTION = 70,
  // Over three time constants of die 2's arming timer (816 ns) at 100 MHz
  parameter int PREAMBLE_CYCLES = 256,
  // Four time constants of die 2's quiet timer (20 ns)
  parameter int QUIET_CYCLES = 8,
  // The longest round trip that fits the capture is under 7 ns
  parameter int CAPTURE_CYCLES = 3
) (
  input  logic        clk8,
  input  logic        rst_b,
  input  logic        por_b,
  input  logic        ref_lost,
  input  logic        early,
  input  logic [63:0] q,
  input  logic        override_on,
  input  logic [8:0]  override_code,
  input  logic        recalibrate,
  output logic        pg_arm,
  output logic        mirror_mode,
  output logic        mirror_start,
  output logic        mirror_stop,
  output logic        preamble,
  output logic        txdrv_en,
  output logic        hold_request,
  output logic [63:0] cdl_turn_a,
  output logic [63:0] cdl_turn_b,
  output logic [7:0]  cdl_weight,
  output logic [63:0] mirror_turn_a,
  output logic [63:0] mirror_turn_b,
  output logic [7:0]  mirror_weight,
  output logic [8:0]  code,
  output logic [8:0]  hold,
  output logic [5:0]  round_trip,
  output logic [5:0]  period,
  output logic        locked,
  output logic        cal_fail,
  output logic        calibrated,
  output logic        frozen,
  output logic        overriding
);

  localparam int         SETTLE = 3;
  localparam int         WINDOW = 16;
  localparam int         LOCK_REVERSALS = 8;
  localparam int         UNLOCK_RUN = 16;
  localparam logic [8:0] SEARCH_LOW = 9'd16;
  localparam logic [8:0] SEARCH_HIGH = 9'd488;
  // Lock is lost on reaching coarse unit 1 or 62
  localparam logic [8:0] MAINTAIN_LOW = 9'd16;
  localparam logic [8:0] MAINTAIN_HIGH = 9'd495;
  localparam logic signed [11:0] PRESET_LOW = 12'sd48;
  localparam logic signed [11:0] PRESET_HIGH = 12'sd456;
  localparam int         PERIOD_MIN = 4;
  localparam logic [63:0] ODD_TAPS = 64'hAAAA_AAAA_AAAA_AAAA;

  typedef enum logic [3:0] {
    BOOT, CLEAR, SEND_PREAMBLE, QUIET, ARM, CAPTURE, DECODE, MEASURE_PERIOD,
    DECODE_PERIOD, PRESET, FAIL, SEARCH, MAINTAIN, MOVE, OVERRIDE, FREEZE
  } state_t;

  logic              reset_b;
  state_t            state, state_next;
  logic [8:0]        timer, timer_next;
  logic [1:0]        lost_sync;
  logic              lost;
  logic              retried, retried_next;
  logic              fresh, fresh_next;

  logic              idle_up, idle_next;
  logic [8:0]        code_next;
  logic [8:0]        hold_next;
  logic [5:0]        round_trip_next, period_next;
  logic              cal_fail_next, calibrated_next;
  logic signed [11:0] preset_sum, preset_sum_next;
  logic [8:0]        target, target_next;

  logic [1:0]        settle, settle_next;
  logic              pending, pending_next;
  logic              pending_up, pending_up_next;
  logic              last_up, last_up_next;
  logic              have_last, have_last_next;
  logic [WINDOW-1:0] reversals, reversals_next;
  logic [4:0]        run, run_next;

  logic              walk, walk_up;
  logic              load;
  logic [8:0]        load_code;
  logic              turn_move;

  logic [5:0]        decoded_n;
  logic              decoded_fail;
  logic [8:0]        decoded_hold;
  logic              no_return;

  logic              decide, up;
  logic [8:0]        code_step;
  logic [WINDOW-1:0] reversals_shift;
  logic [4:0]        reversal_count;
  logic [8:0]        override_target;
  logic [8:0]        period_codes;

  logic [63:0]       cdl_a_next, cdl_b_next, mirror_a_next, mirror_b_next;
  logic [7:0]        cdl_w_next, mirror_w_next;

  function automatic logic is_search(input state_t value);
    return (value == SEARCH) || (value == MAINTAIN);
  endfunction

  function automatic logic is_running(input state_t value);
    return is_search(value) || (value == MOVE) || (value == OVERRIDE);
  endfunction

  function automatic logic is_capturing(input state_t value);
    return (value == ARM) || (value == CAPTURE) || (value == DECODE) ||
           (value == MEASURE_PERIOD) || (value == DECODE_PERIOD);
  endfunction

  assign reset_b = rst_b & por_b;

  // Synchronise ref_lost into the controller domain
  always_ff @(posedge clk8 or negedge reset_b)
    if (!reset_b)
      lost_sync <= '0;
    else
      lost_sync <= {lost_sync[0], ref_lost};

  assign lost = lost_sync[1];

  // Decode the capture word
  capdec #(.OFFSET(HOLD_OFFSET)) decoder (
    .q        (q),
    .n        (decoded_n),
    .cal_fail (decoded_fail),
    .hold     (decoded_hold)
  );

  assign no_return = ((q ^ ODD_TAPS) == '0);

  // Decode the decision
  assign decide     = !pending && (settle == 2'(SETTLE - 1));
  assign up         = early;
  assign code_step  = up ? code + 9'd1 : code - 9'd1;
  assign reversals_shift = {reversals[WINDOW-2:0], have_last && (up != last_up)};

  always_comb begin
    reversal_count = '0;
    for (int i = 0; i < WINDOW; i++)
      reversal_count = reversal_count + 5'(reversals_shift[i]);
  end

  // Clamp an override into the search window
  assign override_target = (override_code < SEARCH_LOW) ? SEARCH_LOW :
                           (override_code > SEARCH_HIGH) ? SEARCH_HIGH : override_code;

  // One period in fine codes, four quarter taps a tap
  assign period_codes = {1'b0, period, 2'b00};

  always_comb begin
    state_next       = state;
    timer_next       = timer;
    retried_next     = retried;
    fresh_next       = fresh;
    hold_next        = hold;
    round_trip_next  = round_trip;
    period_next      = period;
    cal_fail_next    = cal_fail;
    calibrated_next  = calibrated;
    preset_sum_next  = preset_sum;
    target_next      = target;
    settle_next      = settle;
    pending_next     = 1'b0;
    pending_up_next  = pending_up;
    last_up_next     = last_up;
    have_last_next   = have_last;
    reversals_next   = reversals;
    run_next         = run;
    walk             = 1'b0;
    walk_up          = 1'b0;
    load             = 1'b0;
    load_code        = code;
    turn_move        = 1'b0;

    case (state)
      BOOT: begin
        // Resume from the held codes only after a completed calibration
        timer_next = '0;
        if (calibrated)
          state_next = SEARCH;
        else
          state_next = CLEAR;
      end

      CLEAR: begin
        load            = 1'b1;
        load_code       = '0;
        hold_next       = '0;
        cal_fail_next   = 1'b0;
        calibrated_next = 1'b0;
        retried_next    = 1'b0;
        timer_next      = '0;
        // Die 2 arms itself after a power-on reset, so only a later calibration sends the preamble
        if (fresh)
          state_next = QUIET;
        else
          state_next = SEND_PREAMBLE;
      end

      SEND_PREAMBLE: begin
        timer_next = timer + 9'd1;
        if (timer == 9'(PREAMBLE_CYCLES - 1)) begin
          timer_next = '0;
          state_next = QUIET;
        end
      end

      QUIET: begin
        timer_next = timer + 9'd1;
        if (timer == 9'(QUIET_CYCLES - 1)) begin
          timer_next = '0;
          state_next = ARM;
        end
      end

      ARM: begin
        fresh_next = 1'b0;
        state_next = CAPTURE;
      end

      CAPTURE: begin
        timer_next = timer + 9'd1;
        if (timer == 9'(CAPTURE_CYCLES - 1)) begin
          timer_next = '0;
          state_next = DECODE;
        end
      end

      DECODE: begin
        round_trip_next = decoded_n;
        if (decoded_fail && no_return && !retried) begin
          // Send the preamble once more, in case die 2 came out of reset after the pulse
          retried_next = 1'b1;
          state_next   = SEND_PREAMBLE;
        end else if (decoded_fail) begin
          cal_fail_next = 1'b1;
          state_next    = FAIL;
        end else begin
          hold_next  = decoded_hold;
          state_next = MEASURE_PERIOD;
        end
      end

      MEASURE_PERIOD: begin
        timer_next = timer + 9'd1;
        if (timer == 9'(CAPTURE_CYCLES - 1)) begin
          timer_next = '0;
          state_next = DECODE_PERIOD;
        end
      end

      DECODE_PERIOD: begin
        period_next     = decoded_n;
        preset_sum_next = -$signed(12'(INSERTION)) - $signed({3'b000, hold});
        if (decoded_fail || decoded_n < 6'(PERIOD_MIN)) begin
          cal_fail_next = 1'b1;
          state_next    = FAIL;
        end else begin
          state_next = PRESET;
        end
      end

      PRESET: begin
        // Add periods until the code enters the preset window
        if (preset_sum < PRESET_LOW) begin
          preset_sum_next = preset_sum + $signed({3'b000, period_codes});
        end else if (preset_sum > PRESET_HIGH) begin
          cal_fail_next = 1'b1;
          state_next    = FAIL;
        end else begin
          load            = 1'b1;
          load_code       = 9'(preset_sum);
          calibrated_next = 1'b1;
          settle_next     = '0;
          have_last_next  = 1'b0;
          reversals_next  = '0;
          run_next        = '0;
          state_next      = SEARCH;
        end
      end

      FAIL: ;

      SEARCH, MAINTAIN: begin
        if (pending) begin
          // Finish a turn move with its weight step
          walk        = 1'b1;
          walk_up     = pending_up;
          settle_next = '0;
        end else if (!decide) begin
          settle_next = settle + 2'd1;
        end else begin
          // Count reversals and same-sign runs
          reversals_next = reversals_shift;
          run_next       = (have_last && (up == last_up)) ?
                           ((run == 5'(UNLOCK_RUN)) ? run : run + 5'd1) : 5'd1;
          last_up_next   = up;
          have_last_next = 1'b1;
          settle_next    = '0;

          if (state == SEARCH && ((up && code_step > SEARCH_HIGH) ||
                                  (!up && code_step < SEARCH_LOW))) begin
            // Move one period instead of leaving the search window
            target_next    = up ? code - period_codes : code + period_codes;
            have_last_next = 1'b0;
            reversals_next = '0;
            run_next       = '0;
            state_next     = MOVE;
          end else begin
            walk    = 1'b1;
            walk_up = up;
            if (state == SEARCH && reversal_count >= 5'(LOCK_REVERSALS) && run_next != 5'(UNLOCK_RUN))
              state_next = MAINTAIN;
            if (state == MAINTAIN && (run_next == 5'(UNLOCK_RUN) ||
                                      code_step < MAINTAIN_LOW || code_step > MAINTAIN_HIGH))
              state_next = SEARCH;
          end
        end
      end

      MOVE: begin
        // Walk one fine step a cycle, turn moves included
        if (code != target) begin
          walk    = 1'b1;
          walk_up = (target > code);
        end else begin
          settle_next = '0;
          state_next  = SEARCH;
        end
      end

      OVERRIDE: begin
        if (!override_on) begin
          settle_next    = '0;
          have_last_next = 1'b0;
          reversals_next = '0;
          run_next       = '0;
          state_next     = SEARCH;
        end else if (code != override_target) begin
          walk    = 1'b1;
          walk_up = (override_target > code);
        end
      end

      FREEZE: begin
        if (!lost) begin
          settle_next    = '0;
          have_last_next = 1'b0;
          reversals_next = '0;
          run_next       = '0;
          timer_next     = '0;
          if (calibrated)
            state_next = SEARCH;
          else
            state_next = CLEAR;
        end
      end

      default: state_next = BOOT;
    endcase

    // Take an override once the codes are preset
    if (override_on && calibrated && (is_search(state) || state == MOVE)) begin
      state_next = OVERRIDE;
      walk       = 1'b0;
    end

    // Restart the calibration on request
    if (recalibrate && state != BOOT && state != FREEZE) begin
      walk            = 1'b0;
      load            = 1'b0;
      hold_next       = hold;
      calibrated_next = calibrated;
      timer_next      = '0;
      fresh_next = 1'b0;
      state_next = CLEAR;
    end

    // Freeze the codes while the reference is missing
    if (lost && state != BOOT) begin
      walk            = 1'b0;
      load            = 1'b0;
      hold_next       = hold;
      round_trip_next = round_trip;
      period_next     = period;
      cal_fail_next   = cal_fail;
      calibrated_next = calibrated;
      state_next      = FREEZE;
    end

    // Hold the weight step of a turn move for the next cycle
    // A turn point moves only while its branch carries no weight: at a whole
    // code whose idle branch sits on the wrong side, that branch moves first and
    // the weight step follows on the next cycle.
    turn_move = walk && (code[2:0] == 3'd0) && (idle_up != walk_up);
    if (turn_move && is_search(state) && is_search(state_next)) begin
      pending_next    = 1'b1;
      pending_up_next = walk_up;
    end
  end

  // Step the line code
  always_comb begin
    code_next = code;
    idle_next = idle_up;
    if (load) begin
      code_next = load_code;
      idle_next = 1'b1;
    end else if (turn_move) begin
      idle_next = walk_up;
    end else if (walk) begin
      code_next = walk_up ? code + 9'd1 : code - 9'd1;
      if (code_next[2:0] == 3'd0)
        idle_next = !walk_up;
    end
  end

  codemap cdl_map (
    .code    (code_next),
    .idle_up (idle_next),
    .turn_a  (cdl_a_next),
    .turn_b  (cdl_b_next),
    .weight  (cdl_w_next)
  );

  codemap mirror_map (
    .code    (hold_next),
    .idle_up (1'b1),
    .turn_a  (mirror_a_next),
    .turn_b  (mirror_b_next),
    .weight  (mirror_w_next)
  );

  // Keep the calibration and codes across a die-1 reset
  // Only a power-on reset clears these. A die-1 reset holds the sequence in
  // BOOT, which changes none of them, so a reset after a completed calibration
  // resumes the search from the codes it held.
  always_ff @(posedge clk8 or negedge por_b)
    if (!por_b) begin
      code          <= '0;
      idle_up       <= 1'b1;
      cdl_turn_a    <= 64'd1;
      cdl_turn_b    <= 64'd2;
      cdl_weight    <= '0;
      hold          <= '0;
      mirror_turn_a <= 64'd1;
      mirror_turn_b <= 64'd2;
      mirror_weight <= '0;
      round_trip    <= '0;
      period        <= '0;
      cal_fail      <= 1'b0;
      calibrated    <= 1'b0;
      fresh         <= 1'b1;
    end else begin
      code          <= code_next;
      idle_up       <= idle_next;
      cdl_turn_a    <= cdl_a_next;
      cdl_turn_b    <= cdl_b_next;
      cdl_weight    <= cdl_w_next;
      hold          <= hold_next;
      mirror_turn_a <= mirror_a_next;
      mirror_turn_b <= mirror_b_next;
      mirror_weight <= mirror_w_next;
      round_trip    <= round_trip_next;
      period        <= period_next;
      cal_fail      <= cal_fail_next;
      calibrated    <= calibrated_next;
      fresh         <= fresh_next;
    end

  // Run the sequence
  always_ff @(posedge clk8 or negedge reset_b)
    if (!reset_b) begin
      state        <= BOOT;
      timer        <= '0;
      retried      <= 1'b0;
      preset_sum   <= '0;
      target       <= '0;
      settle       <= '0;
      pending      <= 1'b0;
      pending_up   <= 1'b0;
      last_up      <= 1'b0;
      have_last    <= 1'b0;
      reversals    <= '0;
      run          <= '0;
      pg_arm       <= 1'b0;
      mirror_mode  <= 1'b0;
      mirror_start <= 1'b0;
      mirror_stop  <= 1'b0;
      preamble     <= 1'b0;
      txdrv_en     <= 1'b0;
      hold_request <= 1'b1;
      locked       <= 1'b0;
      frozen       <= 1'b0;
      overriding   <= 1'b0;
    end else begin
      state        <= state_next;
      timer        <= timer_next;
      retried      <= retried_next;
      preset_sum   <= preset_sum_next;
      target       <= target_next;
      settle       <= settle_next;
      pending      <= pending_next;
      pending_up   <= pending_up_next;
      last_up      <= last_up_next;
      have_last    <= have_last_next;
      reversals    <= reversals_next;
      run          <= run_next;

      // Drive the analog controls from the next state
      pg_arm       <= (state_next == ARM);
      mirror_mode  <= is_capturing(state_next);
      mirror_start <= (state_next == MEASURE_PERIOD);
      mirror_stop  <= (state_next == MEASURE_PERIOD);
      preamble     <= (state_next == SEND_PREAMBLE);
      txdrv_en     <= calibrated_next && (is_running(state_next) || state_next == FREEZE);
      hold_request <= !(state_next == SEND_PREAMBLE || state_next == ARM || state_next == CAPTURE) &&
                      !(calibrated_next && is_running(state_next));
      locked       <= (state_next == MAINTAIN);
      frozen       <= (state_next == FREEZE);
      overriding   <= (state_next == OVERRIDE);
    end

endmodule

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
  parameter int CAPTURE_CYCLES = 3,
  // Every select latch takes a loaded code within one reference cycle
  parameter int SETTLE_CYCLES = 2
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
  output logic [15:0] cdl_enable,
  output logic [15:0] mirror_enable,
  output logic [8:0]  code,
  output logic [8:0]  hold,
  output logic [5:0]  round_trip,
  output logic [7:0]  period,
  output logic        locked,
  output logic        cal_fail,
  output logic        calibrated,
  output logic        frozen,
  output logic        overriding
);

  localparam logic signed [11:0] PRESET_LOW = 12'(perdec_pkg::PRESET_LOW);
  localparam logic signed [11:0] PRESET_HIGH = 12'(perdec_pkg::PRESET_HIGH);

  typedef enum logic [3:0] {
    BOOT, CLEAR, SEND_PREAMBLE, QUIET, ARM, CAPTURE, DECODE, MEASURE_PERIOD,
    DECODE_PERIOD, PRESET, FAIL, SEARCH, MOVE, OVERRIDE, FREEZE, SETTLE
  } state_t;

  logic              reset_b;
  state_t            state, state_next;
  logic [8:0]        timer, timer_next;
  logic [1:0]        lost_sync;
  logic              lost;
  logic              retried, retried_next;
  logic              fresh, fresh_next;
  logic              recal_pending, recal_pending_next;
  logic              recal_request;

  logic [8:0]        hold_next;
  logic [5:0]        round_trip_next;
  logic [7:0]        period_next;
  logic              cal_fail_next, calibrated_next;
  logic signed [11:0] preset_sum, preset_sum_next;
  logic [8:0]        target, target_next;

  logic              restart, halt, seek;
  logic              load;
  logic [8:0]        load_code;
  logic              leave, leave_up;

  logic [5:0]        decoded_n;
  logic              decoded_fail;
  logic [8:0]        decoded_hold;
  logic              no_return;

  logic              period_start;
  logic              period_ready;
  logic [7:0]        decoded_period;
  logic              period_fail;

  logic [8:0]        period_codes;

  logic [63:0]       mirror_a_next, mirror_b_next;
  logic [7:0]        mirror_w_next;

  logic              calibration_change;
  logic              calibration_clk;
  logic              sequence_change;
  logic              sequence_clk;

  function automatic logic is_running(input state_t value);
    return (value == SEARCH) || (value == MOVE) || (value == OVERRIDE);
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

  // Decode the period word in DECODE_PERIOD, eight taps a cycle, then divide
  // The stop tree brings the last stop edge to the flops just after the clk8
  // edge that enters DECODE_PERIOD, so the decoder takes the word one edge later.
  assign period_start = (state == DECODE_PERIOD) && (timer == '0);

  perdec period_decoder (
    .clk8     (clk8),
    .reset_b  (reset_b),
    .start    (period_start),
    .q        (q),
    .ready    (period_ready),
    .period   (decoded_period),
    .cal_fail (period_fail)
  );

  // Retry only when the filtered band is empty
  // capdec decodes an empty band as n = 0 with a fail, and no other word so.
  assign no_return = decoded_fail && (decoded_n == '0);

  // Keep a recalibration request until the sequence can take it
  assign recal_request = recalibrate || recal_pending;

  // One period in fine codes, which are quarter taps
  assign period_codes = {1'b0, period};

  always_comb begin
    state_next         = state;
    timer_next         = timer;
    retried_next       = retried;
    recal_pending_next = recal_pending;
    fresh_next         = fresh;
    hold_next          = hold;
    round_trip_next    = round_trip;
    period_next        = period;
    cal_fail_next      = cal_fail;
    calibrated_next    = calibrated;
    preset_sum_next    = preset_sum;
    target_next        = target;
    restart            = 1'b0;
    halt               = 1'b0;
    seek               = 1'b0;
    load               = 1'b0;
    load_code          = code;

    case (state)
      BOOT: begin
        // Resume from the held codes only after a completed calibration
        timer_next = '0;
        if (calibrated)
          state_next = SETTLE;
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
        if (timer == '0) begin
          timer_next = 9'd1;
        end else if (period_ready) begin
          timer_next      = '0;
          period_next     = decoded_period;
          preset_sum_next = -$signed(12'(INSERTION)) - $signed({3'b000, hold});
          if (period_fail) begin
            cal_fail_next = 1'b1;
            state_next    = FAIL;
          end else begin
            state_next = PRESET;
          end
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
          restart         = 1'b1;
          timer_next      = '0;
          state_next      = SETTLE;
        end
      end

      SETTLE: begin
        // Release the channel only once every select latch holds the code
        timer_next = timer + 9'd1;
        if (timer == 9'(SETTLE_CYCLES - 1)) begin
          timer_next = '0;
          restart    = 1'b1;
          state_next = SEARCH;
        end
      end

      FAIL: ;

      SEARCH: begin
        // Move one period instead of leaving the search window
        if (leave) begin
          target_next = leave_up ? code - period_codes : code + period_codes;
          state_next  = MOVE;
        end
      end

      MOVE: begin
        // One period from either end of the window lands inside it, so the walk reaches target
        seek = 1'b1;
        if (code == target)
          state_next = SEARCH;
      end

      OVERRIDE: begin
        if (!override_on) begin
          restart    = 1'b1;
          state_next = SEARCH;
        end else begin
          seek = 1'b1;
        end
      end

      FREEZE: begin
        // Keep a failed calibration failed, and resume a completed one
        if (!lost) begin
          restart    = 1'b1;
          timer_next = '0;
          if (cal_fail)
            state_next = FAIL;
          else if (calibrated)
            state_next = SEARCH;
          else
            state_next = CLEAR;
        end
      end

      default: state_next = BOOT;
    endcase

    // Put both lines back to their reset codes on every entry to FAIL
    if (state_next == FAIL && state != FAIL) begin
      load      = 1'b1;
      load_code = '0;
      hold_next = '0;
    end

    // Take an override once the codes are preset
    if (override_on && calibrated && (state == SEARCH || state == MOVE)) begin
      state_next = OVERRIDE;
      halt       = 1'b1;
    end

    // Restart the calibration on request
    // A request that comes in BOOT or while the reference is missing waits in
    // recal_pending, and is taken on the next cycle that can take it.
    recal_pending_next = recal_request;
    if (recal_request && state != BOOT && !lost) begin
      halt               = 1'b1;
      load               = 1'b0;
      hold_next          = hold;
      calibrated_next    = calibrated;
      timer_next         = '0;
      fresh_next         = 1'b0;
      recal_pending_next = 1'b0;
      state_next         = CLEAR;
    end

    // Freeze the codes while the reference is missing
    if (lost && state != BOOT) begin
      halt            = 1'b1;
      load            = 1'b0;
      hold_next       = hold;
      round_trip_next = round_trip;
      period_next     = period;
      cal_fail_next   = cal_fail;
      calibrated_next = calibrated;
      state_next      = FREEZE;
    end
  end

  // Search and walk the line code
  bbctl line_search (
    .clk8      (clk8),
    .por_b     (por_b),
    .reset_b   (reset_b),
    .early     (early),
    .track     (state == SEARCH),
    .restart   (restart),
    .halt      (halt),
    .seek      (seek),
    .seek_code ((state == MOVE) ? target : override_code),
    .load      (load),
    .load_code (load_code),
    .code      (code),
    .turn_a    (cdl_turn_a),
    .turn_b    (cdl_turn_b),
    .weight    (cdl_weight),
    .enable    (cdl_enable),
    .locked    (locked),
    .leave     (leave),
    .leave_up  (leave_up)
  );

  codemap mirror_map (
    .code    (hold_next),
    .idle_up (1'b1),
    .turn_a  (mirror_a_next),
    .turn_b  (mirror_b_next),
    .weight  (mirror_w_next)
  );

  // Clock the calibration registers only when one of them changes
  // They hold still through search and maintain. The mirror codes follow
  // hold_next, so a change of hold covers them. The kit's gate latches the
  // enable while clk8 is low.
  assign calibration_change = (hold_next != hold) || (round_trip_next != round_trip) ||
                              (period_next != period) || (cal_fail_next != cal_fail) ||
                              (calibrated_next != calibrated) || (fresh_next != fresh);

  sky130_fd_sc_hd__dlclkp_1 calibration_gate (
    .CLK  (clk8),
    .GATE (calibration_change),
    .GCLK (calibration_clk)
  );

  // Keep the calibration and codes across a die-1 reset
  // Only a power-on reset clears these. A die-1 reset holds the sequence in
  // BOOT, which changes none of them, so a reset after a completed calibration
  // resumes the search from the codes it held.
  always_ff @(posedge calibration_clk or negedge por_b)
    if (!por_b) begin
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

  // Clock the timer, the preset sum and the move target only when one changes
  assign sequence_change = (timer_next != timer) || (retried_next != retried) ||
                           (preset_sum_next != preset_sum) || (target_next != target);

  sky130_fd_sc_hd__dlclkp_1 sequence_gate (
    .CLK  (clk8),
    .GATE (sequence_change),
    .GCLK (sequence_clk)
  );

  always_ff @(posedge sequence_clk or negedge reset_b)
    if (!reset_b) begin
      timer      <= '0;
      retried    <= 1'b0;
      preset_sum <= '0;
      target     <= '0;
    end else begin
      timer      <= timer_next;
      retried    <= retried_next;
      preset_sum <= preset_sum_next;
      target     <= target_next;
    end

  // Run the sequence
  always_ff @(posedge clk8 or negedge reset_b)
    if (!reset_b) begin
      state         <= BOOT;
      recal_pending <= 1'b0;
      pg_arm        <= 1'b0;
      mirror_mode   <= 1'b0;
      mirror_start  <= 1'b0;
      mirror_stop   <= 1'b0;
      preamble      <= 1'b0;
      txdrv_en      <= 1'b0;
      hold_request  <= 1'b1;
      frozen        <= 1'b0;
      overriding    <= 1'b0;
    end else begin
      state         <= state_next;
      recal_pending <= recal_pending_next;

      // Drive the analog controls from the next state
      pg_arm       <= (state_next == ARM);
      mirror_mode  <= is_capturing(state_next);
      mirror_start <= (state_next == MEASURE_PERIOD);
      mirror_stop  <= (state_next == MEASURE_PERIOD);
      preamble     <= (state_next == SEND_PREAMBLE);
      txdrv_en     <= calibrated_next && (is_running(state_next) || state_next == FREEZE);
      hold_request <= !(state_next == SEND_PREAMBLE || state_next == ARM || state_next == CAPTURE) &&
                      !(calibrated_next && is_running(state_next));
      frozen       <= (state_next == FREEZE);
      overriding   <= (state_next == OVERRIDE);
    end

  // Enable the mirror's forward groups
  // The capture needs the whole chain, so every group runs from the edge that
  // enters ARM, as mirror_mode does. Otherwise the enable follows the hold as
  // the cdl's follows its code. Like the hold, it is cleared only at power-on.
  logic [15:0] mirror_enable_sent, mirror_enable_before;

  codemap mirror_enable_sent_map (
    .code    (hold_next),
    .idle_up (1'b1),
    .turn_a  (),
    .turn_b  (),
    .weight  (),
    .enable  (mirror_enable_sent)
  );

  codemap mirror_enable_before_map (
    .code    (hold),
    .idle_up (1'b1),
    .turn_a  (),
    .turn_b  (),
    .weight  (),
    .enable  (mirror_enable_before)
  );

  always_ff @(posedge clk8 or negedge por_b)
    if (!por_b)
      mirror_enable <= 16'h0003;
    else if (is_capturing(state_next))
      mirror_enable <= '1;
    else
      mirror_enable <= mirror_enable_sent | mirror_enable_before;

endmodule

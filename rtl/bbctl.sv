// Bang-bang search and line code walk
`timescale 1ns/1ps

module bbctl (
  input  logic        clk8,
  input  logic        por_b,
  input  logic        reset_b,
  input  logic        early,
  input  logic        track,        // 1: search and maintain on early
  input  logic        restart,      // 1: forget the reversal and run history
  input  logic        halt,         // 1: no step, and the lock drops
  input  logic        seek,         // 1: walk to seek_code while not tracking
  input  logic [8:0]  seek_code,
  input  logic        load,
  input  logic [8:0]  load_code,
  output logic [8:0]  code,
  output logic [63:0] turn_a,
  output logic [63:0] turn_b,
  output logic [7:0]  weight,
  output logic [15:0] enable,       // forward groups of the line, registered beside the selects
  output logic        locked,
  output logic        leave,        // 1: this search step would leave the window, and is not taken
  output logic        leave_up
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

  logic [1:0]        settle, settle_next;
  logic              pending, pending_next;
  logic              pending_up, pending_up_next;
  logic              last_up, last_up_next;
  logic              have_last, have_last_next;
  logic [WINDOW-1:0] reversals, reversals_next;
  logic [4:0]        run, run_next;
  logic              locked_next;
  logic              idle_up, idle_next;
  logic [8:0]        code_next;

  logic              decide, up;
  logic              walk, walk_up, turn_move;
  logic [8:0]        code_step;
  logic              step_whole;
  logic [8:0]        seek_target;
  logic [WINDOW-1:0] reversals_shift;
  logic [4:0]        reversal_count;
  logic [63:0]       turn_a_next, turn_b_next;
  logic [7:0]        weight_next;
  logic              turn_change;
  logic              turn_clk;

  // Decode the decision
  assign decide = !pending && (settle == 2'(SETTLE - 1));
  assign up     = early;
  assign reversals_shift = {reversals[WINDOW-2:0], have_last && (up != last_up)};

  always_comb begin
    reversal_count = '0;
    for (int i = 0; i < WINDOW; i++)
      reversal_count = reversal_count + 5'(reversals_shift[i]);
  end

  // Flag a search step that would leave the window
  // The limits are compared with the code itself rather than with the next
  // code, so a code outside the window never wraps through 0 or 511.
  assign leave    = track && decide && !locked &&
                    (up ? (code >= SEARCH_HIGH) : (code <= SEARCH_LOW));
  assign leave_up = up;

  // Keep a requested code inside the search window
  assign seek_target = (seek_code < SEARCH_LOW) ? SEARCH_LOW :
                       (seek_code > SEARCH_HIGH) ? SEARCH_HIGH : seek_code;

  // Settle, decide and walk
  always_comb begin
    settle_next    = settle;
    last_up_next   = last_up;
    have_last_next = have_last;
    reversals_next = reversals;
    run_next       = run;
    locked_next    = locked;
    walk           = 1'b0;
    walk_up        = 1'b0;

    if (restart) begin
      settle_next    = '0;
      have_last_next = 1'b0;
      reversals_next = '0;
      run_next       = '0;
    end else if (track) begin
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

        if (leave) begin
          have_last_next = 1'b0;
          reversals_next = '0;
          run_next       = '0;
        end else begin
          walk    = 1'b1;
          walk_up = up;
          if (!locked && reversal_count >= 5'(LOCK_REVERSALS) && run_next != 5'(UNLOCK_RUN))
            locked_next = 1'b1;
          if (locked && (run_next == 5'(UNLOCK_RUN) ||
                         (up ? (code >= MAINTAIN_HIGH) : (code <= MAINTAIN_LOW))))
            locked_next = 1'b0;
        end
      end
    end else if (seek && code != seek_target) begin
      // Walk one fine step a cycle, turn moves included
      walk    = 1'b1;
      walk_up = (seek_target > code);
    end

    // Drop the lock outside the search and on a halt
    if (halt || !track)
      locked_next = 1'b0;
    if (halt)
      walk = 1'b0;

    // Forget the reversals and the run on every loss of lock
    // A lock lost at an end of the maintain range would otherwise be declared
    // again by the very next reversal, before the search could move a period.
    if (locked && !locked_next) begin
      have_last_next = 1'b0;
      reversals_next = '0;
      run_next       = '0;
    end
  end

  // Hold the weight step of a turn move for the next cycle
  // A turn point moves only while its branch carries no weight: at a whole
  // code whose idle branch sits on the wrong side, that branch moves first and
  // the weight step follows on the next cycle. A walk toward a set code takes
  // that step itself on its next cycle.
  assign turn_move       = walk && (code[2:0] == 3'd0) && (idle_up != walk_up);
  assign pending_next    = turn_move && track;
  assign pending_up_next = turn_move ? walk_up : pending_up;

  // Step the line code
  assign code_step  = walk_up ? code + 9'd1 : code - 9'd1;
  assign step_whole = (code_step[2:0] == 3'd0);

  always_comb begin
    code_next = code;
    idle_next = idle_up;
    if (load) begin
      code_next = load_code;
      idle_next = 1'b1;
    end else if (turn_move) begin
      idle_next = walk_up;
    end else if (walk) begin
      code_next = code_step;
      if (step_whole)
        idle_next = !walk_up;
    end
  end

  codemap line_map (
    .code    (code_next),
    .idle_up (idle_next),
    .turn_a  (turn_a_next),
    .turn_b  (turn_b_next),
    .weight  (weight_next)
  );

  // Keep the code across a decision reset
  always_ff @(posedge clk8 or negedge por_b)
    if (!por_b) begin
      code    <= '0;
      idle_up <= 1'b1;
      weight  <= '0;
    end else begin
      code    <= code_next;
      idle_up <= idle_next;
      weight  <= weight_next;
    end

  // Clock the turn points only when one of them moves
  // In maintain they move once in eight steps or less, and the weight and
  // code registers carry every other step.
  assign turn_change = (turn_a_next != turn_a) || (turn_b_next != turn_b);

  sky130_fd_sc_hd__dlclkp_1 turn_gate (
    .CLK  (clk8),
    .GATE (turn_change),
    .GCLK (turn_clk)
  );

  always_ff @(posedge turn_clk or negedge por_b)
    if (!por_b) begin
      turn_a <= 64'd1;
      turn_b <= 64'd2;
    end else begin
      turn_a <= turn_a_next;
      turn_b <= turn_b_next;
    end

  // Clear the decision history in reset
  always_ff @(posedge clk8 or negedge reset_b)
    if (!reset_b) begin
      settle     <= '0;
      pending    <= 1'b0;
      pending_up <= 1'b0;
      last_up    <= 1'b0;
      have_last  <= 1'b0;
      reversals  <= '0;
      run        <= '0;
      locked     <= 1'b0;
    end else begin
      settle     <= settle_next;
      pending    <= pending_next;
      pending_up <= pending_up_next;
      last_up    <= last_up_next;
      have_last  <= have_last_next;
      reversals  <= reversals_next;
      run        <= run_next;
      locked     <= locked_next;
    end

  // Enable the line's forward groups for the code sent and the code before it
  // A group that a turn needs is enabled on the same edge as its select, and
  // stops one clk8 cycle after the last select that needed it. The enable is a
  // flop output, so an active group never sees a glitch.
  localparam logic [15:0] ENABLE_RESET = 16'h0003;

  logic [15:0] enable_sent, enable_before;

  codemap enable_sent_map (
    .code    (code_next),
    .idle_up (idle_next),
    .turn_a  (),
    .turn_b  (),
    .weight  (),
    .enable  (enable_sent)
  );

  codemap enable_before_map (
    .code    (code),
    .idle_up (idle_up),
    .turn_a  (),
    .turn_b  (),
    .weight  (),
    .enable  (enable_before)
  );

  always_ff @(posedge clk8 or negedge por_b)
    if (!por_b)
      enable <= ENABLE_RESET;
    else
      enable <= enable_sent | enable_before;

endmodule

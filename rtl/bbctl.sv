// Bang-bang code filter
`timescale 1ns/1ps

module bbctl (
  input  logic        clk8,
  input  logic        rst_b,
  input  logic        early,
  input  logic [8:0]  preset,
  output logic [63:0] turn_a,
  output logic [63:0] turn_b,
  output logic [7:0]  weight,
  output logic [8:0]  code,
  output logic        locked
);

  localparam int         SETTLE = 3;
  localparam logic [8:0] CODE_MIN = 9'd8;
  localparam logic [8:0] CODE_MAX = 9'd503;
  localparam int         WINDOW = 16;
  localparam int         LOCK_REVERSALS = 8;
  localparam int         UNLOCK_RUN = 16;

  logic [8:0]        code_rel;
  logic [63:0]       turn_a_rel, turn_b_rel;
  logic [7:0]        weight_rel;
  logic              idle_up;
  logic [1:0]        settle;
  logic              pending;
  logic              pending_up;
  logic              last_up;
  logic              have_last;
  logic [WINDOW-1:0] reversals;
  logic [4:0]        run;

  logic [8:0]        code_next;
  logic              idle_next;
  logic [1:0]        settle_next;
  logic              pending_next;
  logic              pending_up_next;
  logic              last_up_next;
  logic              have_last_next;
  logic [WINDOW-1:0] reversals_next;
  logic [4:0]        run_next;
  logic              locked_next;

  logic [8:0]        preset_code;
  logic [63:0]       map_a, map_b, preset_a, preset_b;
  logic [7:0]        map_weight, preset_weight;

  logic              decide;
  logic              up;
  logic              blocked;
  logic              at_whole;
  logic [8:0]        code_step;
  logic              step_whole;
  logic [WINDOW-1:0] reversals_shift;
  logic [4:0]        reversal_count;

  // Clamp the preset into the line
  assign preset_code = (preset < CODE_MIN) ? CODE_MIN :
                       (preset > CODE_MAX) ? CODE_MAX : preset;

  // Decode the decision
  assign decide     = !pending && (settle == 2'(SETTLE - 1));
  assign up         = early;
  assign blocked    = up ? (code == CODE_MAX) : (code == CODE_MIN);
  assign at_whole   = (code[2:0] == 3'd0);
  assign code_step  = up ? code + 9'd1 : code - 9'd1;
  assign step_whole = (code_step[2:0] == 3'd0);
  assign reversals_shift = {reversals[WINDOW-2:0], have_last && (up != last_up)};

  always_comb begin
    reversal_count = '0;
    for (int i = 0; i < WINDOW; i++)
      reversal_count = reversal_count + 5'(reversals_shift[i]);
  end

  always_comb begin
    code_next       = code;
    idle_next       = idle_up;
    settle_next     = settle;
    pending_next    = 1'b0;
    pending_up_next = pending_up;
    last_up_next    = last_up;
    have_last_next  = have_last;
    reversals_next  = reversals;
    run_next        = run;
    locked_next     = locked;

    if (pending) begin
      // Finish a turn move with its weight step
      code_next   = pending_up ? code + 9'd1 : code - 9'd1;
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
      if (run_next == 5'(UNLOCK_RUN))
        locked_next = 1'b0;
      else if (reversal_count >= 5'(LOCK_REVERSALS))
        locked_next = 1'b1;

      // Step the code, or move the idle branch first
      // Weight given to the idle branch on the wrong side would move the output
      // by a coarse step, so that branch is moved first while it has no weight
      // and the weight step follows on the next cycle.
      if (blocked) begin
        settle_next = '0;
      end else if (at_whole && (idle_up != up)) begin
        idle_next       = up;
        pending_next    = 1'b1;
        pending_up_next = up;
      end else begin
        code_next   = code_step;
        settle_next = '0;
        if (step_whole)
          idle_next = !up;
      end
    end
  end

  codemap step_map (
    .code    (code_next),
    .idle_up (idle_next),
    .turn_a  (map_a),
    .turn_b  (map_b),
    .weight  (map_weight)
  );

  codemap start_map (
    .code    (preset_code),
    .idle_up (1'b1),
    .turn_a  (preset_a),
    .turn_b  (preset_b),
    .weight  (preset_weight)
  );

  // Store the code and outputs relative to the preset
  // Reset then clears every flop to a constant, which the standard cells
  // support, and still starts the line at the preset. Each output is one flop
  // through an XOR with a static bit, so it stays glitch-free only while
  // preset is held still.
  assign code   = code_rel ^ preset_code;
  assign turn_a = turn_a_rel ^ preset_a;
  assign turn_b = turn_b_rel ^ preset_b;
  assign weight = weight_rel ^ preset_weight;

  always_ff @(posedge clk8 or negedge rst_b) begin
    if (!rst_b) begin
      code_rel   <= '0;
      idle_up    <= 1'b1;
      turn_a_rel <= '0;
      turn_b_rel <= '0;
      weight_rel <= '0;
      settle     <= '0;
      pending    <= 1'b0;
      pending_up <= 1'b0;
      last_up    <= 1'b0;
      have_last  <= 1'b0;
      reversals  <= '0;
      run        <= '0;
      locked     <= 1'b0;
    end else begin
      code_rel   <= code_next ^ preset_code;
      idle_up    <= idle_next;
      turn_a_rel <= map_a ^ preset_a;
      turn_b_rel <= map_b ^ preset_b;
      weight_rel <= map_weight ^ preset_weight;
      settle     <= settle_next;
      pending    <= pending_next;
      pending_up <= pending_up_next;
      last_up    <= last_up_next;
      have_last  <= have_last_next;
      reversals  <= reversals_next;
      run        <= run_next;
      locked     <= locked_next;
    end
  end

endmodule

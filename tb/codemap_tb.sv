// Code map testbench
`timescale 1ns/1ps

module codemap_tb;

  logic [8:0]  code;
  logic        idle_up;
  logic [63:0] turn_a, turn_b;
  logic [7:0]  weight;
  logic [15:0] enable;

  int passed = 0;
  int failed = 0;

  codemap dut (
    .code    (code),
    .idle_up (idle_up),
    .turn_a  (turn_a),
    .turn_b  (turn_b),
    .weight  (weight),
    .enable  (enable)
  );

  typedef struct packed {
    logic [63:0] turn_a;
    logic [63:0] turn_b;
    logic [7:0]  weight;
  } map_t;

  function automatic int index_of(input logic [63:0] onehot);
    for (int k = 0; k < 64; k++)
      if (onehot[k])
        return k;
    return -1;
  endfunction

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL: %s", what);
    end
  endtask

  task automatic apply(input int value, input bit side, output map_t map);
    code    = 9'(value);
    idle_up = side;
    #1;
    map.turn_a = turn_a;
    map.turn_b = turn_b;
    map.weight = weight;
  endtask

  // Check one step of the walk: one driver, or one turn of an idle branch
  task automatic check_step(input map_t from, input map_t to, input string what);
    int weight_bits, turns_a, turns_b;
    bit a_idle, b_idle;
    logic [7:0] flipped;

    // Count through a plain vector: Icarus miscounts a struct-member expression
    flipped     = from.weight ^ to.weight;
    weight_bits = $countones(flipped);
    turns_a     = (from.turn_a != to.turn_a);
    turns_b     = (from.turn_b != to.turn_b);
    a_idle      = (from.weight == 8'hff) && (to.weight == 8'hff);
    b_idle      = (from.weight == 8'h00) && (to.weight == 8'h00);
    if (weight_bits == 1)
      check(turns_a == 0 && turns_b == 0, {what, ": a weight step also moved a turn"});
    else if (weight_bits == 0)
      check((turns_a + turns_b == 1) && (turns_a ? a_idle : b_idle),
            {what, ": expected one turn move of a branch with zero weight"});
    else
      check(1'b0, $sformatf("%s: %0d weight bits changed", what, weight_bits));
  endtask

  // Groups of four units up to four units past the further turn
  function automatic logic [15:0] expected_enable(input int ua, input int ub);
    int front;
    front = (ua > ub) ? ua : ub;
    expected_enable = '0;
    for (int g = 0; g < 16; g++)
      if (4 * g <= front + 4)
        expected_enable[g] = 1'b1;
  endfunction

  initial begin
    map_t map, next;
    int   c, f, ua, ub, nb, position;

    // Check every code on both idle sides
    $display("codemap: every code, both idle sides");
    for (int value = 0; value < 512; value++) begin
      for (int side = 0; side < 2; side++) begin
        apply(value, side[0], map);
        c  = value / 8;
        f  = value % 8;
        ua = index_of(map.turn_a);
        ub = index_of(map.turn_b);
        nb = $countones(map.weight);
        check($onehot(map.turn_a) && $onehot(map.turn_b),
              $sformatf("code %0d side %0d: turns not one-hot", value, side));
        check(ua % 2 == 0 && ub % 2 == 1,
              $sformatf("code %0d side %0d: parity a %0d b %0d", value, side, ua, ub));
        check(map.weight == 8'((1 << nb) - 1),
              $sformatf("code %0d: weight %02h not a thermometer", value, map.weight));
        check(nb == ((c % 2 == 0) ? f : 8 - f),
              $sformatf("code %0d: n_b %0d", value, nb));
        check(ua - ub == 1 || ub - ua == 1,
              $sformatf("code %0d side %0d: branches at %0d and %0d", value, side, ua, ub));
        check(enable == expected_enable(ua, ub),
              $sformatf("code %0d side %0d: enable %04h with turns at %0d and %0d", value, side, enable, ua, ub));

        // Check the output position in eighths of a coarse step
        // Code 63 has no unit above it, so the map only keeps it legal.
        if (c < 63) begin
          position = (8 - nb) * ua + nb * ub;
          check(position == value,
                $sformatf("code %0d side %0d: position %0d", value, side, position));
        end

        // Check the side of the zero-weight branch
        if (f == 0 && c > 0 && c < 63) begin
          if (c % 2 == 0)
            check(ub == (side ? c + 1 : c - 1),
                  $sformatf("code %0d side %0d: idle b at %0d", value, side, ub));
          else
            check(ua == (side ? c + 1 : c - 1),
                  $sformatf("code %0d side %0d: idle a at %0d", value, side, ua));
        end
      end
    end
    $display("codemap: %0d passed, %0d failed after the code sweep", passed, failed);

    // Check the enable at known codes
    $display("codemap: enable at known codes");
    apply(0, 1'b1, map);
    check(enable == 16'h0003, $sformatf("code 0: enable %04h, not 0003", enable));
    apply(8 * 27, 1'b0, map);
    check(enable == 16'h00ff, $sformatf("code 216 idle down: enable %04h, not 00ff", enable));
    apply(8 * 27, 1'b1, map);
    check(enable == 16'h01ff, $sformatf("code 216 idle up: enable %04h, not 01ff", enable));
    apply(8 * 59 + 3, 1'b1, map);
    check(enable == 16'hffff, $sformatf("code 475: enable %04h, not ffff", enable));

    // Walk up through the legal range
    $display("codemap: walk up from 8 to 503");
    apply(8, 1'b1, map);
    for (int value = 8; value < 503; value++) begin
      if (value % 8 == 0 && !dut.idle_up) begin
        apply(value, 1'b1, next);
        check_step(map, next, $sformatf("up turn at %0d", value));
        map = next;
      end
      apply(value + 1, ((value + 1) % 8 == 0) ? 1'b0 : 1'b1, next);
      check_step(map, next, $sformatf("up %0d to %0d", value, value + 1));
      map = next;
    end

    // Walk down through the legal range
    $display("codemap: walk down from 503 to 8");
    apply(503, 1'b0, map);
    for (int value = 503; value > 8; value--) begin
      if (value % 8 == 0 && dut.idle_up) begin
        apply(value, 1'b0, next);
        check_step(map, next, $sformatf("down turn at %0d", value));
        map = next;
      end
      apply(value - 1, ((value - 1) % 8 == 0) ? 1'b1 : 1'b0, next);
      check_step(map, next, $sformatf("down %0d to %0d", value, value - 1));
      map = next;
    end

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "codemap testbench failed");
    $finish(0);
  end

endmodule

// Bang-bang filter testbench
`timescale 1ns/1ps

module bbctl_tb;

  localparam int CODE_MIN = 8;
  localparam int CODE_MAX = 503;

  logic        clk8 = 1'b0;
  logic        rst_b = 1'b1;
  logic        early = 1'b0;
  logic [8:0]  preset = 9'd256;
  logic [63:0] turn_a, turn_b;
  logic [7:0]  weight;
  logic [8:0]  code;
  logic        locked;

  int passed = 0;
  int failed = 0;
  int cycle = 0;

  bbctl dut (
    .clk8   (clk8),
    .rst_b  (rst_b),
    .early  (early),
    .preset (preset),
    .turn_a (turn_a),
    .turn_b (turn_b),
    .weight (weight),
    .code   (code),
    .locked (locked)
  );

  always #5 clk8 = ~clk8;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at cycle %0d: %s", cycle, what);
    end
  endtask

  // Check each output apart: Icarus 13 gave a false x for a wide concatenation
  function automatic bit known_outputs();
    return !$isunknown(turn_a) && !$isunknown(turn_b) && !$isunknown(weight) &&
           !$isunknown(code) && !$isunknown(locked);
  endfunction

  // Expected turns and weight of a code, written from the code mapping rules
  function automatic logic [135:0] expected_map(input int value, input bit idle_up);
    int c, f, unit_a, unit_b, drivers_b;
    logic [63:0] a, b;
    logic [7:0]  w;
    c = value / 8;
    f = value % 8;
    if (c % 2 == 0) begin
      unit_a    = c;
      unit_b    = (f == 0 && !idle_up) ? c - 1 : c + 1;
      drivers_b = f;
    end else begin
      unit_b    = c;
      unit_a    = (f == 0 && !idle_up) ? c - 1 : c + 1;
      drivers_b = 8 - f;
    end
    a = '0;
    b = '0;
    a[unit_a] = 1'b1;
    b[unit_b] = 1'b1;
    w = 8'((1 << drivers_b) - 1);
    return {a, b, w};
  endfunction

  // Phase model: the detector sees the code a few clk8 cycles late
  int target = 256;
  int latency = 2;
  int history [0:7];

  always @(posedge clk8)
    cycle <= cycle + 1;

  always @(negedge clk8) begin
    for (int i = 7; i > 0; i--)
      history[i] = history[i - 1];
    history[0] = code;
    early = (history[latency] < target);
  end

  // Step monitor
  logic [63:0] last_a, last_b;
  logic [7:0]  last_weight;
  int          last_code;
  int          last_step = -100;
  int          turn_cycle = -100;
  int          turn_dir = 0;
  int          steps = 0;
  int          turn_moves = 0;
  bit          monitor = 1'b0;
  bit          last_locked;
  int          last_dir;
  logic [15:0] flips;
  int          run;
  int          lock_checks = 0;

  // The lock rule is checked from the steps seen, so it is left out where the
  // clamp blocks steps.
  bit          lock_rule = 1'b1;

  // Apply the lock rule to one observed decision
  task automatic decision(input int dir);
    int count;
    flips    = {flips[14:0], (last_dir != 0) && (dir != last_dir)};
    run      = (dir == last_dir) ? run + 1 : 1;
    last_dir = dir;
    count    = $countones(flips);
    if (!lock_rule)
      return;
    if (run >= 16)
      check(!locked, $sformatf("still locked after %0d same-sign decisions", run));
    else if (count >= 8)
      check(locked, $sformatf("not locked after %0d reversals in 16 decisions", count));
    else
      check(locked == last_locked, "lock changed without reason");
    lock_checks++;
  endtask

  always @(negedge clk8) begin
    logic [135:0] now;
    logic [7:0]   flipped;
    int           weight_bits;
    bit           turned_a, turned_b;

    if (monitor && rst_b) begin
      now      = {turn_a, turn_b, weight};
      flipped  = weight ^ last_weight;
      weight_bits = $countones(flipped);
      turned_a = (turn_a != last_a);
      turned_b = (turn_b != last_b);

      check(known_outputs(), "unknown output");
      check(code >= CODE_MIN && code <= CODE_MAX, $sformatf("code %0d out of range", code));
      check(now == expected_map(code, 1'b0) || now == expected_map(code, 1'b1),
            $sformatf("outputs do not match code %0d", code));

      if (weight_bits == 0 && !turned_a && !turned_b) begin
        check(code == last_code, "code moved without a driver");
        check(turn_cycle != cycle - 1, "turn move not followed by its weight step");
        check(!lock_rule || locked == last_locked, "lock changed without a decision");
      end else if (weight_bits == 1 && !turned_a && !turned_b) begin
        steps++;
        check(code == last_code + 1 || code == last_code - 1,
              $sformatf("weight step moved code %0d to %0d", last_code, code));
        check(cycle - last_step >= 3,
              $sformatf("steps %0d cycles apart", cycle - last_step));
        if (turn_cycle == cycle - 1) begin
          check(code - last_code == turn_dir, "weight step against its turn move");
          check(locked == last_locked, "lock changed on the weight step of a turn move");
        end else begin
          decision(code - last_code);
        end
        last_step = cycle;
      end else if (weight_bits == 0 && (turned_a != turned_b)) begin
        turn_moves++;
        check(code == last_code && code % 8 == 0,
              $sformatf("turn move at code %0d", code));
        check(turned_a ? (weight == 8'hff) : (weight == 8'h00),
              "turn moved on a branch that carries weight");
        check(cycle - last_step >= 3,
              $sformatf("turn move %0d cycles after a step", cycle - last_step));
        check(turn_cycle != cycle - 1, "two turn moves in a row");
        turn_cycle = cycle;
        turn_dir   = ((turned_a ? turn_a : turn_b) > (turned_a ? last_a : last_b)) ? 1 : -1;
        decision(turn_dir);
      end else begin
        check(1'b0, $sformatf("%0d weight bits and turns a %0d b %0d moved at once",
                              weight_bits, turned_a, turned_b));
      end
    end

    last_a      = turn_a;
    last_b      = turn_b;
    last_weight = weight;
    last_code   = code;
    last_locked = locked;
  end

  // Reset at a preset and release on a falling clk8 edge
  task automatic start(input int start_code);
    monitor = 1'b0;
    @(negedge clk8);
    preset = 9'(start_code);
    rst_b  = 1'b0;
    #1;
    check(known_outputs(), "unknown output in reset");
    for (int i = 0; i < 8; i++)
      history[i] = code;
    repeat (2) @(negedge clk8);
    rst_b      = 1'b1;
    last_step  = cycle;
    turn_cycle = -100;
    last_dir   = 0;
    flips      = '0;
    run        = 0;
    monitor    = 1'b1;
  endtask

  // Run until lock, then watch the dither
  task automatic lock_case(input string name, input int start_code, input int goal,
                           input int delay);
    int start_cycle, lock_cycles, bound, distance, low, high;
    target  = goal;
    latency = delay;
    start(start_code);
    check(code == start_code, $sformatf("%s: reset code %0d", name, code));
    distance = (goal > start_code) ? goal - start_code : start_code - goal;
    bound    = 3 * distance + distance / 8 + 40;
    start_cycle = cycle;
    while (!locked && cycle - start_cycle < 4 * bound)
      @(negedge clk8);
    lock_cycles = cycle - start_cycle;
    $display("bbctl: %-28s preset %3d target %3d latency %0d: locked after %3d cycles (bound %3d) at code %0d",
             name, start_code, goal, delay, lock_cycles, bound, code);
    check(locked && lock_cycles <= bound, $sformatf("%s: no lock within %0d cycles", name, bound));

    low  = code;
    high = code;
    repeat (120) begin
      @(negedge clk8);
      low  = (code < low) ? code : low;
      high = (code > high) ? code : high;
      check(locked, $sformatf("%s: lock dropped in the dither", name));
    end
    $display("bbctl: %-28s dither %0d to %0d", name, low, high);
    check(low >= goal - 1 && high <= goal && high - low <= 1,
          $sformatf("%s: dither %0d to %0d around %0d", name, low, high, goal));
  endtask

  initial begin
    int count, fall_cycle, turn_before;

    // Lock from below and above, at the f = 0 boundaries, with each latency
    for (int delay = 0; delay <= 2; delay++) begin
      lock_case("up across whole codes",   200, 260, delay);
      lock_case("down across whole codes", 300, 217, delay);
    end
    lock_case("target on a whole code",  240, 256, 2);
    lock_case("target above a whole code", 270, 257, 2);
    lock_case("target below a whole code", 240, 255, 2);
    lock_case("already there",          128, 128, 2);
    lock_case("low end of the line",     30,   9, 2);
    lock_case("high end of the line",   480, 503, 2);

    // Check the turn-then-weight sequence from a whole preset
    // The reset places the idle branch above, so a first step down must turn it.
    turn_before = turn_moves;
    target  = 250;
    latency = 2;
    start(256);
    repeat (4) @(negedge clk8);
    $display("bbctl: whole preset stepping down: turn moves %0d, code %0d after 4 cycles",
             turn_moves - turn_before, code);
    check(turn_moves - turn_before == 1 && code == 255,
          "whole preset stepping down did not turn, then step");
    repeat (60) @(negedge clk8);
    check(code >= 249 && code <= 250, "whole preset stepping down did not settle");

    // Check that the walks used turn moves at all
    $display("bbctl: %0d weight steps and %0d turn moves so far", steps, turn_moves);
    check(turn_moves > 10, "too few turn moves seen");

    // Lose lock on a large target jump, then lock again
    lock_case("before the jump", 300, 300, 2);
    target = 340;
    fall_cycle = cycle;
    while (locked && cycle - fall_cycle < 200)
      @(negedge clk8);
    $display("bbctl: lock fell %0d cycles after the jump, at code %0d", cycle - fall_cycle, code);
    check(!locked && code >= 300 + 15 && code <= 300 + 17,
          $sformatf("lock did not fall after 16 same-sign decisions (code %0d)", code));
    count = cycle;
    while (!locked && cycle - count < 400)
      @(negedge clk8);
    check(locked && code >= 339 && code <= 340, "no lock again after the jump");

    $display("bbctl: lock rule checked at %0d decisions", lock_checks);

    // Clamp presets and targets beyond the line
    lock_rule = 1'b0;
    target = 0;
    start(2);
    check(code == CODE_MIN, $sformatf("preset 2 gave code %0d", code));
    repeat (120) @(negedge clk8);
    check(code == CODE_MIN && !locked, "code left the low end or locked there");
    target = 600;
    start(511);
    check(code == CODE_MAX, $sformatf("preset 511 gave code %0d", code));
    repeat (120) @(negedge clk8);
    check(code == CODE_MAX && !locked, "code left the high end or locked there");
    $display("bbctl: clamps hold at %0d and %0d", CODE_MIN, CODE_MAX);

    // Reset in the middle of a walk returns to the preset at once
    target = 400;
    start(300);
    repeat (40) @(negedge clk8);
    monitor = 1'b0;
    #2 rst_b = 1'b0;
    #1;
    check(code == 300 && !locked && known_outputs(),
          "reset in a walk did not return to the preset");
    $display("bbctl: reset in a walk returns to code %0d", code);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "bbctl testbench failed");
    $finish(0);
  end

endmodule

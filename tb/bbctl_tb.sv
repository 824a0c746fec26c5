// Bang-bang search testbench
`timescale 1ns/1ps

module bbctl_tb;

  localparam int SEARCH_LOW = 16;
  localparam int SEARCH_HIGH = 488;

  logic        clk8 = 1'b0;
  logic        por_b = 1'b1;
  logic        reset_b = 1'b1;
  logic        early = 1'b0;
  logic        track = 1'b1;
  logic        restart = 1'b0;
  logic        halt = 1'b0;
  logic        seek = 1'b0;
  logic [8:0]  seek_code = 9'd0;
  logic        load = 1'b0;
  logic [8:0]  load_code = 9'd256;
  logic [63:0] turn_a, turn_b;
  logic [7:0]  weight;
  logic [15:0] enable;
  logic [8:0]  code;
  logic        locked, leave, leave_up;

  int passed = 0;
  int failed = 0;
  int cycle = 0;

  bbctl dut (.*);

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
  // window end blocks steps.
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

    if (monitor && reset_b) begin
      now      = {turn_a, turn_b, weight};
      flipped  = weight ^ last_weight;
      weight_bits = $countones(flipped);
      turned_a = (turn_a != last_a);
      turned_b = (turn_b != last_b);

      check(known_outputs(), "unknown output");
      check(code >= SEARCH_LOW && code <= SEARCH_HIGH, $sformatf("code %0d outside the window", code));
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

  // Walk to a set code, checking that each cycle moves one weight bit or one idle turn point
  task automatic seek_walk(input int goal, input int cycles);
    logic [63:0] before_a, before_b;
    logic [7:0]  before_weight, flipped;
    int          drivers;
    seek_code = 9'(goal);
    seek      = 1'b1;
    repeat (cycles) begin
      before_a      = turn_a;
      before_b      = turn_b;
      before_weight = weight;
      @(negedge clk8);
      if (turn_a != before_a)
        check(before_weight == 8'hff && weight == 8'hff, $sformatf("walk turned a carrying weight at code %0d", code));
      if (turn_b != before_b)
        check(before_weight == 8'h00 && weight == 8'h00, $sformatf("walk turned b carrying weight at code %0d", code));
      // Count the flipped bits from a variable: Icarus 13 miscounts $countones of an expression
      flipped = weight ^ before_weight;
      drivers = $countones(flipped) + int'(turn_a != before_a) + int'(turn_b != before_b);
      check(drivers <= 1, $sformatf("walk moved %0d drivers at code %0d", drivers, code));
      check({turn_a, turn_b, weight} == expected_map(code, 1'b0) ||
            {turn_a, turn_b, weight} == expected_map(code, 1'b1),
            $sformatf("walk outputs do not match code %0d", code));
    end
  endtask

  // Load a code with the decisions in reset and release on a falling clk8 edge
  task automatic start(input int start_code);
    monitor = 1'b0;
    @(negedge clk8);
    reset_b = 1'b0;
    #1;
    check(known_outputs(), "unknown output in reset");
    load_code = 9'(start_code);
    load      = 1'b1;
    @(negedge clk8);
    load = 1'b0;
    for (int i = 0; i < 8; i++)
      history[i] = code;
    @(negedge clk8);
    reset_b    = 1'b1;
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
    $display("bbctl: %-28s load %3d target %3d latency %0d: locked after %3d cycles (bound %3d) at code %0d",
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

    // Check the outputs in a power-on reset before the first clk8 edge
    #0.1;
    $display("bbctl: outputs before the first reset are %s", known_outputs() ? "known" : "unknown");
    reset_b = 1'b0;
    for (int value = 0; value < 512; value += 37) begin
      load_code = 9'(value);
      por_b = 1'b0;
      #0.1;
      check(known_outputs(), $sformatf("load code %0d: unknown output in a power-on reset", value));
      por_b = 1'b1;
      #0.1;
    end
    reset_b = 1'b1;

    // Lock from below and above, at the f = 0 boundaries, with each latency
    for (int delay = 0; delay <= 2; delay++) begin
      lock_case("up across whole codes",   200, 260, delay);
      lock_case("down across whole codes", 300, 217, delay);
    end
    lock_case("target on a whole code",  240, 256, 2);
    lock_case("target above a whole code", 270, 257, 2);
    lock_case("target below a whole code", 240, 255, 2);
    lock_case("already there",          128, 128, 2);
    lock_case("low end of the window",   30,  17, 2);
    lock_case("high end of the window", 470, 488, 2);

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

    // Hold the code at each end of the window and flag each step beyond it
    lock_rule = 1'b0;
    target = 0;
    start(24);
    count = 0;
    repeat (120) begin
      @(negedge clk8);
      if (leave && !leave_up)
        count++;
    end
    check(code == SEARCH_LOW && !locked && count > 0,
          $sformatf("code %0d at the low end, %0d steps flagged, locked %0d", code, count, locked));
    target = 600;
    start(480);
    count = 0;
    repeat (120) begin
      @(negedge clk8);
      if (leave && leave_up)
        count++;
    end
    check(code == SEARCH_HIGH && !locked && count > 0,
          $sformatf("code %0d at the high end, %0d steps flagged, locked %0d", code, count, locked));
    $display("bbctl: window ends hold at %0d and %0d", SEARCH_LOW, SEARCH_HIGH);

    // Keep the code through a decision reset in the middle of a walk
    target = 400;
    start(300);
    repeat (40) @(negedge clk8);
    monitor = 1'b0;
    count = code;
    #2 reset_b = 1'b0;
    #1;
    check(code == count && !locked && known_outputs(), "a decision reset moved the code");
    $display("bbctl: decision reset in a walk keeps code %0d", code);

    // Walk toward a set code without tracking, clamped into the window
    target  = 0;
    track   = 1'b0;
    reset_b = 1'b1;
    seek_walk(500, 400);
    check(code == SEARCH_HIGH && !locked, $sformatf("walk to 500 stopped at %0d", code));
    seek_walk(250, 100);
    halt = 1'b1;
    count = code;
    repeat (20) @(negedge clk8);
    check(code == count, "the code moved while halted");
    halt = 1'b0;
    seek_walk(250, 400);
    check(code == 250, $sformatf("walk to 250 stopped at %0d", code));
    seek  = 1'b0;
    $display("bbctl: set-code walks reach %0d and 250, none while halted", SEARCH_HIGH);

    // Lose the lock on a halt and forget the history on a restart
    lock_rule = 1'b1;
    track = 1'b1;
    lock_case("before a halt", 250, 250, 2);
    @(negedge clk8);
    monitor = 1'b0;
    halt    = 1'b1;
    @(negedge clk8);
    check(!locked, "still locked after a halt");
    halt    = 1'b0;
    track   = 1'b0;
    restart = 1'b1;
    @(negedge clk8);
    restart    = 1'b0;
    track      = 1'b1;
    flips      = '0;
    run        = 0;
    last_dir   = 0;
    last_step  = cycle;
    turn_cycle = -100;
    monitor    = 1'b1;
    repeat (20) @(negedge clk8);
    check(!locked, "locked again too soon after a restart");
    count = cycle;
    while (!locked && cycle - count < 200)
      @(negedge clk8);
    check(locked && code >= 249 && code <= 250, "no lock again after a restart");
    $display("bbctl: relocked %0d cycles after a halt and a restart, at code %0d", cycle - count, code);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "bbctl testbench failed");
    $finish(0);
  end

endmodule

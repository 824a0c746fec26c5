// Logic testbench around the analog path
`timescale 1ps/1fs

module logic_tb;

  localparam int SEARCH_LOW = 16;
  localparam int SEARCH_HIGH = 488;
  localparam int MAINTAIN_LOW = 16;
  localparam int MAINTAIN_HIGH = 495;
  localparam logic [2:0] STATUS = 3'd0;
  localparam logic [2:0] CODE = 3'd1;
  localparam logic [2:0] HOLD = 3'd2;
  localparam logic [2:0] PERIOD = 3'd3;
  localparam logic [2:0] OVERRIDE = 3'd4;
  localparam logic [2:0] CONTROL = 3'd5;
  localparam real LOST_LIMIT_NS = 400.0;

  string case_name = "none";

  // DUT
  logic        clk_ref = 1'b0;
  logic        clk8 = 1'b0;
  logic        ring_clk = 1'b0;
  logic        rst_b = 1'b0;
  logic        por_b = 1'b0;
  logic        early = 1'b0;
  logic [63:0] q = 64'hAAAA_AAAA_AAAA_AAAA;
  logic        reg_write = 1'b0;
  logic [2:0]  reg_addr = 3'd0;
  logic [15:0] reg_wdata = '0;
  `include "tb/logic_dut.svh"
  `include "tb/analog_model.svh"

  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s at %0.1f ns: %s", case_name, $realtime / 1000.0, what);
    end
  endtask

  // Preamble, ref_lost and lock events
  int      preambles = 0;
  realtime preamble_rise = 0;
  real     preamble_ns = 0.0;
  int      lost_rises = 0;
  realtime lost_rise = 0;
  int      unlocks = 0;

  always @(posedge preamble) begin
    preambles++;
    preamble_rise = $realtime;
  end

  always @(negedge preamble)
    preamble_ns = ($realtime - preamble_rise) / 1000.0;

  always @(posedge ref_lost) begin
    lost_rises++;
    lost_rise = $realtime;
  end

  always @(negedge locked)
    if (rst_b && por_b)
      unlocks++;

  int lock_rises = 0;
  always @(posedge locked)
    if (rst_b && por_b)
      lock_rises++;

  // Channel monitor
  // While the channel is driven, the line may be taking at most one fine step
  // through its latches: a larger change, a line in reset or an illegal code
  // reaches die 2 as a runt or a jump.
  bit  watching = 1'b0;
  int  settled_edges = 0;
  int  release_edges = -1;
  bit  last_driven = 1'b0;

  task automatic line_watch(input int earlier, input int later, input bit driven);
    real change;
    if (earlier != later || later < 0)
      settled_edges = 0;
    else
      settled_edges++;
    if (watching && driven && !last_driven)
      release_edges = settled_edges;
    last_driven = driven;
    if (!watching || !driven || (earlier == later && later >= 0))
      return;
    if (earlier < 0 || later < 0) begin
      check(1'b0, $sformatf("channel driven while the line is in reset or illegal (%0d, then %0d)", earlier, later));
      return;
    end
    change = line_delay(later) - line_delay(earlier);
    if (change < 0.0)
      change = -change;
    check(change <= step_limit, $sformatf("channel driven while the line takes code %0d after %0d (%0.1f ps)",
                                          later, earlier, change));
  endtask

  // Step monitor
  // Every update the line makes while it drives the channel must move the
  // output by at most one fine step, keep both branches one unit apart, and
  // move a turn point only while its branch carries no weight.
  logic [63:0] last_a, last_b;
  logic [7:0]  last_weight;
  bit          last_en = 1'b0;
  int          updates = 0;
  int          code_low = 999, code_high = -1;
  real         largest_step = 0.0;
  int          enable_code = -1;

  always @(negedge clk8) begin
    int  code, last_code;
    real change;
    if (watching && por_b) begin
      code = code_now();
      if (txdrv_en)
        check(code >= 0, $sformatf("cdl turns %h %h weight %h are not two adjacent units with a thermometer weight", cdl_turn_a, cdl_turn_b, cdl_weight));
      if ((cdl_turn_a != last_a || cdl_turn_b != last_b || cdl_weight != last_weight) && txdrv_en && last_en) begin
        last_code = decode_line(last_a, last_b, last_weight);
        updates++;
        if (code >= 0 && last_code >= 0) begin
          change = line_delay(code) - line_delay(last_code);
          if (change < 0.0)
            change = -change;
          if (change > largest_step)
            largest_step = change;
          check(change <= step_limit, $sformatf("an update moved the edge by %0.1f ps, code %0d to %0d",
                change, last_code, code));
          if (cdl_turn_a != last_a)
            check($countones(last_weight) == 8 && $countones(cdl_weight) == 8,
                  "turn_a moved while branch a carried weight");
          if (cdl_turn_b != last_b)
            check($countones(last_weight) == 0 && $countones(cdl_weight) == 0,
                  "turn_b moved while branch b carried weight");
        end
      end
      if (txdrv_en && !last_en) begin
        enable_code = code;
        check(code >= SEARCH_LOW - 1 && code <= SEARCH_HIGH + 8,
              $sformatf("the driver was enabled at code %0d, before a preset", code));
      end
      if (code >= 0 && txdrv_en) begin
        if (code < code_low)
          code_low = code;
        if (code > code_high)
          code_high = code;
      end
      check(!(!rst_b || ref_lost) || txdrv_hold_low, "channel not held low in reset or while ref_lost");
      last_a      = cdl_turn_a;
      last_b      = cdl_turn_b;
      last_weight = cdl_weight;
      last_en     = txdrv_en;
    end
  end

  // Register access
  task automatic write_register(input logic [2:0] address, input logic [15:0] data);
    @(negedge clk8);
    reg_addr  = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge clk8);
    reg_write = 1'b0;
  endtask

  task automatic read_register(input logic [2:0] address, output logic [15:0] data);
    reg_addr = address;
    #(1.0);
    data = reg_rdata;
  endtask

  // Case control
  task automatic start_case(input string name, input real period, input real channel);
    case_name          = name;
    period_ps          = period;
    channel_ps         = channel;
    insertion_shift_ps = 0.0;
    capture_fault      = 0;
    period_fault       = 0;
    period_phase_taps  = 1.0;
    watching           = 1'b0;
    ref_running        = 1'b1;
    por_b              = 1'b0;
    rst_b              = 1'b0;
    q                  = ODD_TAPS;
    clear_history();
    #(10.0 * period_ps);
    arms          = 0;
    preambles     = 0;
    lost_rises    = 0;
    unlocks       = 0;
    lock_rises    = 0;
    release_edges = -1;
    updates      = 0;
    code_low     = 999;
    code_high    = -1;
    largest_step = 0.0;
    enable_code  = -1;
    last_en      = 1'b0;
    watching     = 1'b1;
    $display("logic_tb: case %s, %0.0f MHz, channel %0.0f ps, ring %0.1f MHz",
             name, 1.0e6 / period_ps, channel_ps, 1.0e6 / ring_period_ps);
    por_b = 1'b1;
    #(3.0 * period_ps);
    rst_b = 1'b1;
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk8);
  endtask

  task automatic wait_locked(input int limit, output int cycles);
    cycles = 0;
    while (!locked && cycles < limit) begin
      @(posedge clk8);
      cycles++;
    end
  endtask

  task automatic wait_calibrated(input int limit);
    logic [15:0] status;
    int          cycles;
    cycles = 0;
    read_register(STATUS, status);
    while (!status[4] && !cal_fail && cycles < limit) begin
      @(posedge clk8);
      cycles++;
      read_register(STATUS, status);
    end
  endtask

  // Check a lock, its codes and the calibration read back
  task automatic check_lock(input int limit);
    int          cycles, expected_hold;
    logic [15:0] status, code_read, hold_read, period_read;
    real         error, bound;
    wait_locked(limit, cycles);
    check(locked, $sformatf("not locked after %0d controller cycles", cycles));
    $display("logic_tb: %s locked after %0d controller cycles at code %0d, fb %0.1f ps from ref",
             case_name, cycles, code_now(), phase_error() - pd_offset_ps);
    wait_cycles(96);
    check(locked && unlocks == 0, "lock not held for 96 controller cycles");
    read_register(STATUS, status);
    read_register(CODE, code_read);
    read_register(HOLD, hold_read);
    read_register(PERIOD, period_read);
    expected_hold = 2 * model_n + HOLD_OFFSET;
    check(status[0] && !status[2] && status[4] && !status[1], $sformatf("status %04h", status));
    check(status[13:8] == 6'(model_n), $sformatf("N read back %0d, model %0d", status[13:8], model_n));
    check(int'(hold_read) == expected_hold && mirror_code() == expected_hold,
          $sformatf("hold read back %0d, mirror at %0d, expected %0d", hold_read, mirror_code(), expected_hold));
    check(!model_period_fail && int'(period_read) == model_period,
          $sformatf("period read back %0d quarter taps, model %0d from %0d edges", period_read, model_period, period_edges));
    check(int'(code_read) == code_now(), $sformatf("code read back %0d, line at %0d", code_read, code_now()));
    check(code_now() >= SEARCH_LOW && code_now() <= SEARCH_HIGH + 7, $sformatf("code %0d outside the window", code_now()));
    error = phase_error() - pd_offset_ps;
    bound = 2.0 * step_limit + pd_aperture_ps + 3.0 * line_jitter_ps;
    check(error < bound && error > -bound, $sformatf("fb %0.1f ps from ref at lock", error));
    check(!cal_fail && txdrv_en && !txdrv_hold_low, "driver not enabled at lock");
    check(lost_rises == 0, "ref_lost raised with the reference running");
  endtask

  task automatic check_reset_codes();
    check(cdl_turn_a == 64'd1 && cdl_turn_b == 64'd2 && cdl_weight == 8'd0, "cdl codes moved from reset");
    check(mirror_turn_a == 64'd1 && mirror_turn_b == 64'd2 && mirror_weight == 8'd0, "mirror codes moved from reset");
  endtask

  task automatic check_cal_fail(input int expected_arms);
    logic [15:0] status;
    wait_cycles(600);
    read_register(STATUS, status);
    check(cal_fail && status[2], "cal_fail not raised");
    check(!locked && !status[4], "locked or calibrated after a failed calibration");
    check(!txdrv_en && txdrv_hold_low, "driver enabled after a failed calibration");
    check(arms == expected_arms, $sformatf("%0d calibration pulses, expected %0d", arms, expected_arms));
    check_reset_codes();
    $display("logic_tb: %s cal_fail %0d, N read back %0d, %0d pulses, %0d preambles",
             case_name, cal_fail, status[13:8], arms, preambles);
  endtask

  // Preset that the first load must give: whole periods added to minus the insertion and hold
  function automatic int expected_preset();
    int sum;
    sum = -INSERTION - (2 * model_n + HOLD_OFFSET);
    while (sum < 48)
      sum = sum + model_period;
    return sum;
  endfunction

  // Cases
  task automatic case_lock(input real period, input real channel);
    start_case($sformatf("lock_%0.0fMHz_%0.0fps", 1.0e6 / period, channel), period, channel);
    check_lock(250);
    check(arms == 1 && preambles == 0, $sformatf("%0d pulses and %0d preambles from power-on", arms, preambles));
    check(release_edges >= 1, $sformatf("channel released %0d reference edges after the last code change",
                                        release_edges));
    check(enable_code == expected_preset(), $sformatf("driver enabled at code %0d, preset %0d expected",
                                                      enable_code, expected_preset()));
    $display("logic_tb: %s N %0d, period %0d quarter taps from %0d edges, preset %0d, codes %0d to %0d, %0d updates, largest %0.1f ps, released %0d edges after the preset",
             case_name, model_n, model_period, period_edges, enable_code, code_low, code_high, updates, largest_step,
             release_edges);
  endtask

  // Lock on a period word with a given number of edges
  // The period is set in taps, so the word holds the same edges with every
  // parameter file: 30.7 taps is the fast corner's period at 600 MHz, and
  // 13.44 taps the slow corner's at 800 MHz.
  task automatic case_period_edges(input string name, input real taps, input real phase, input int edges);
    start_case(name, taps * tap_ps, 300.0);
    period_phase_taps = phase;
    check_lock(250);
    check(period_edges == edges, $sformatf("the period word held %0d edges, the case needs %0d", period_edges, edges));
    check(enable_code == expected_preset(), $sformatf("driver enabled at code %0d, preset %0d expected",
                                                      enable_code, expected_preset()));
    $display("logic_tb: %s %0.2f taps a period, %0d edges from tap %0.1f, period %0d quarter taps, preset %0d",
             case_name, taps, period_edges, phase, model_period, enable_code);
  endtask

  task automatic case_window_end(input bit high);
    int  target, moved, arms_at_start;
    real lock_code, expected;
    start_case(high ? "window_high" : "window_low", 1.0e6 / 600.0, 300.0);
    check_lock(250);
    target = high ? SEARCH_HIGH : SEARCH_LOW;
    write_register(OVERRIDE, 16'h8000 | 16'(target));
    wait_cycles(800);
    check(code_now() == target, $sformatf("override left the code at %0d, not %0d", code_now(), target));

    // Put the lock half a coarse step beyond the end (coarse 1.5 or 61.5)
    lock_code = high ? target + 4.0 : target - 4.0;
    place_lock(lock_code);
    code_low  = 999;
    code_high = -1;
    unlocks   = 0;
    arms_at_start = arms;
    write_register(OVERRIDE, 16'h0000);
    check_lock(400);
    moved    = code_now();
    expected = code_for_delay(line_delay_between(lock_code) + (high ? -period_ps : period_ps));
    check(moved > expected - 12.0 && moved < expected + 12.0 &&
          (high ? moved < target : moved > target),
          $sformatf("locked at code %0d after the period move, expected near %0.1f", moved, expected));
    check(high ? code_high <= SEARCH_HIGH : code_low >= SEARCH_LOW,
          $sformatf("codes %0d to %0d left the search window", code_low, code_high));
    check(arms == arms_at_start, "the period move recalibrated");
    $display("logic_tb: %s lock placed at %0.1f, relocked at %0d, codes %0d to %0d, largest step %0.1f ps",
             case_name, lock_code, moved, code_low, code_high, largest_step);
  endtask

  task automatic case_cal_fail(input string name, input real channel, input int fault, input int expected_arms);
    start_case(name, 1250.0, channel);
    capture_fault = fault;
    check_cal_fail(expected_arms);
  endtask

  // Fail on the period capture: one edge only, the odd taps uninverted, every flop low
  task automatic case_period_fail(input string name, input real taps, input int fault);
    logic [15:0] status;
    start_case(name, taps * tap_ps, 600.0);
    period_fault = fault;
    check_cal_fail(1);
    read_register(STATUS, status);
    check(status[13:8] == 6'(model_n) && model_period_fail,
          $sformatf("N read back %0d, model %0d, period word of %0d edges and %0d quarter taps",
                    status[13:8], model_n, period_edges, model_period));
  endtask

  // Keep cal_fail through an outage of the reference
  task automatic case_fail_outage();
    int cycles;
    start_case("fail_outage", 1250.0, channel_for_taps(65.5));
    check_cal_fail(1);
    @(negedge clk_ref);
    ref_running = 1'b0;
    #(2.0e6);
    check(ref_lost, "ref_lost not raised in the outage");
    ref_running = 1'b1;
    cycles = 0;
    while (ref_lost && cycles < 64) begin
      @(posedge clk8);
      cycles++;
    end
    check(!ref_lost, "ref_lost still raised 64 controller cycles after the reference returned");
    check_cal_fail(1);
    check(preambles == 0, "the outage started a recalibration");
  endtask

  // Drift the lock point to one end of the maintain range and hold it there
  // The loop must drop the lock once at the end, move one period and lock
  // again, not drop and declare it on every dither step.
  task automatic case_maintain_end(input bit high);
    int  start, rises, falls, moved, expected;
    real lock_code, end_code;
    start_case(high ? "maintain_high" : "maintain_low", 1.0e6 / 600.0, 300.0);
    check_lock(250);
    start = high ? MAINTAIN_HIGH - 24 : MAINTAIN_LOW + 24;
    write_register(OVERRIDE, 16'h8000 | 16'(start));
    wait_cycles(800);
    place_lock(start);
    write_register(OVERRIDE, 16'h0000);
    unlocks = 0;
    check_lock(250);

    // Move the lock an eighth of a step every controller cycle
    end_code  = high ? MAINTAIN_HIGH : MAINTAIN_LOW;
    lock_code = start;
    rises     = lock_rises;
    falls     = unlocks;
    while (high ? lock_code < end_code : lock_code > end_code) begin
      lock_code = high ? lock_code + 0.125 : lock_code - 0.125;
      place_lock(lock_code);
      wait_cycles(1);
    end
    wait_cycles(1200);
    rises = lock_rises - rises;
    falls = unlocks - falls;
    moved = code_now();
    expected = code_for_delay(line_delay_between(end_code) + (high ? -period_ps : period_ps));
    $display("logic_tb: %s lock drifted to %0.1f, %0d falls and %0d rises of locked, now at code %0d, expected near %0d",
             case_name, end_code, falls, rises, moved, expected);
    check(falls <= 1 && rises <= 1, $sformatf("locked fell %0d and rose %0d times at the end of the range", falls, rises));
    check(locked && moved > expected - 12 && moved < expected + 12,
          $sformatf("locked %0d at code %0d, expected a lock near %0d after one period move", locked, moved, expected));
    check(arms == 1, "the period move recalibrated");
  endtask

  task automatic case_ref_lost();
    int          held, cycles;
    logic [15:0] status, code_read;
    realtime     stopped;
    start_case("ref_lost", 1250.0, 600.0);
    check_lock(250);
    held = code_now();
    @(negedge clk_ref);
    ref_running = 1'b0;
    stopped = $realtime;
    #(LOST_LIMIT_NS * 1000.0);
    read_register(STATUS, status);
    read_register(CODE, code_read);
    check(ref_lost && status[1], "ref_lost not raised within 400 ns");
    check(status[3] && !status[0], "status shows no freeze, or still locked");
    if (lost_rises > 0)
      $display("logic_tb: ref_lost %0.1f ns after the last reference edge", (lost_rise - stopped) / 1000.0);
    check(txdrv_hold_low, "channel not held low while the reference is missing");
    check(int'(code_read) == held && code_now() == held,
          $sformatf("code %0d read back, %0d on the line, %0d held", code_read, code_now(), held));
    #(2.0e6);
    read_register(CODE, code_read);
    check(int'(code_read) == held && code_now() == held, "codes moved during the outage");
    check(ref_lost && txdrv_hold_low, "ref_lost or the hold fell during the outage");

    ref_running = 1'b1;
    cycles = 0;
    while (ref_lost && cycles < 64) begin
      @(posedge clk8);
      cycles++;
    end
    check(!ref_lost, "ref_lost still raised 64 controller cycles after the reference returned");
    check(arms == 1, "recalibrated after the reference returned");
    wait_cycles(4);
    check(code_now() > held - 4 && code_now() < held + 4, "codes moved when the reference returned");
    unlocks = 0;
    lost_rises = 0;
    check_lock(200);
    check(!txdrv_hold_low, "channel still held low after the reference returned");
  endtask

  // Slow the reference until the watchdog trips with clk8 still running
  // The controller may still take one step in the two clk8 cycles that
  // ref_lost needs to cross into its domain, and none after.
  task automatic case_ref_slow();
    int          held, locked_code;
    logic [15:0] status;
    start_case("ref_slow", 1250.0, 600.0);
    check_lock(250);
    locked_code = code_now();
    @(negedge clk_ref);
    period_ps = 25000.0;
    fork
      @(posedge ref_lost);
      #(1.0e6);
    join_any
    disable fork;
    check(ref_lost, "ref_lost not raised with a reference at 40 MHz");
    wait_cycles(2);
    #(1000.0);
    held = code_now();
    check(held > locked_code - 2 && held < locked_code + 2,
          $sformatf("code moved from %0d to %0d before the freeze", locked_code, held));
    wait_cycles(24);
    read_register(STATUS, status);
    check(ref_lost && status[3] && !locked, $sformatf("status %04h with a reference at 40 MHz", status));
    check(txdrv_hold_low, "channel not held low with a reference at 40 MHz");
    check(code_now() == held, $sformatf("codes moved from %0d to %0d with clk8 running and ref_lost raised",
                                        held, code_now()));
    @(negedge clk_ref);
    period_ps = 1250.0;
    unlocks    = 0;
    lost_rises = 0;
    check_lock(250);
    check(arms == 1, "recalibrated after the reference recovered");
  endtask

  int target_steps [2] = '{32, -8};

  task automatic case_override();
    int          locked_code, target, cycles, updates_at_start;
    logic [15:0] status, code_read, override_read;
    start_case("override", 1250.0, 150.0);
    check_lock(250);
    locked_code = code_now();
    foreach (target_steps[i]) begin
      target = locked_code + target_steps[i];
      updates_at_start = updates;
      write_register(OVERRIDE, 16'h8000 | 16'(target));
      cycles = 0;
      while (code_now() != target && cycles < 200) begin
        @(posedge clk8);
        cycles++;
      end
      wait_cycles(8);
      read_register(CODE, code_read);
      read_register(OVERRIDE, override_read);
      read_register(STATUS, status);
      check(int'(code_read) == target && code_now() == target,
            $sformatf("override to %0d read back %0d", target, code_read));
      check(override_read == (16'h8000 | 16'(target)), $sformatf("override register reads %04h", override_read));
      check(status[5] && !locked, "override not shown in the status, or still locked");
      check(updates - updates_at_start >= (target > locked_code ? target - locked_code : locked_code - target),
            "override reached its target in fewer updates than fine steps");
      $display("logic_tb: override to %0d in %0d updates", target, updates - updates_at_start);
    end
    write_register(OVERRIDE, 16'h0000);
    unlocks = 0;
    check_lock(250);
    check(code_now() > locked_code - 8 && code_now() < locked_code + 8,
          $sformatf("relocked at %0d after release, locked before at %0d", code_now(), locked_code));
  endtask

  task automatic case_recalibrate();
    start_case("recalibrate", 1250.0, 600.0);
    check_lock(250);
    write_register(CONTROL, 16'h0001);
    wait_cycles(8);
    check(!locked && !txdrv_en, "still locked or driving after the recalibration request");
    check(preamble && !txdrv_hold_low, "no preamble on the channel after the recalibration request");
    unlocks = 0;
    check_lock(PREAMBLE_CYCLES + 300);
    check(preambles == 1 && arms == 2, $sformatf("%0d preambles and %0d pulses", preambles, arms));
    check(preamble_ns >= PREAMBLE_CYCLES * 8.0 * period_ps / 1000.0 - 1.0,
          $sformatf("preamble %0.0f ns", preamble_ns));
  endtask

  // Recalibration requests that come while the sequence cannot take them at once
  task automatic expect_recalibration();
    unlocks = 0;
    check_lock(PREAMBLE_CYCLES + 300);
    check(preambles == 1 && arms == 2, $sformatf("%0d preambles and %0d pulses after the request", preambles, arms));
  endtask

  task automatic case_recalibrate_frozen();
    logic [15:0] status;
    start_case("recalibrate_frozen", 1250.0, 600.0);
    check_lock(250);
    @(negedge clk_ref);
    period_ps = 25000.0;
    fork
      @(posedge ref_lost);
      #(1.0e6);
    join_any
    disable fork;
    wait_cycles(4);
    read_register(STATUS, status);
    check(status[3], "not frozen with a reference at 40 MHz");
    write_register(CONTROL, 16'h0001);
    wait_cycles(4);
    @(negedge clk_ref);
    period_ps  = 1250.0;
    lost_rises = 0;
    expect_recalibration();
  endtask

  // Hold the write for two cycles, so the second request comes in CLEAR
  task automatic case_recalibrate_clear();
    start_case("recalibrate_clear", 1250.0, 600.0);
    check_lock(250);
    @(negedge clk8);
    reg_addr  = CONTROL;
    reg_wdata = 16'h0001;
    reg_write = 1'b1;
    wait_cycles(2);
    @(negedge clk8);
    reg_write = 1'b0;
    expect_recalibration();
  endtask

  task automatic case_recalibrate_boot();
    start_case("recalibrate_boot", 1250.0, 600.0);
    check_lock(250);
    @(negedge clk8);
    #(1000.0);
    rst_b = 1'b0;
    wait_cycles(4);
    @(negedge clk8);
    #(1000.0);
    rst_b     = 1'b1;
    reg_addr  = CONTROL;
    reg_wdata = 16'h0001;
    reg_write = 1'b1;
    @(negedge clk8);
    reg_write = 1'b0;
    expect_recalibration();
  endtask

  task automatic case_die1_reset();
    int held;
    start_case("die1_reset_locked", 1250.0, 600.0);
    check_lock(250);
    held = code_now();
    @(negedge clk8);
    #(1000.0);
    rst_b = 1'b0;
    wait_cycles(16);
    check(txdrv_hold_low && !txdrv_en && !locked, "channel not held low in a die-1 reset");
    check(code_now() == held, "codes lost in a die-1 reset");
    rst_b = 1'b1;
    unlocks = 0;
    check_lock(120);
    check(arms == 1 && preambles == 0, "a die-1 reset after calibration recalibrated");
    check(code_now() > held - 8 && code_now() < held + 8, "relocked away from the held code");

    // Reset again before the preset is loaded
    start_case("die1_reset_calibrating", 1250.0, 600.0);
    @(posedge pg_arm);
    wait_cycles(2);
    rst_b = 1'b0;
    wait_cycles(4);
    check(txdrv_hold_low && !txdrv_en, "channel not held low in a die-1 reset");
    rst_b = 1'b1;
    wait_cycles(4);
    check(preamble, "no preamble after a die-1 reset during calibration");
    unlocks = 0;
    check_lock(PREAMBLE_CYCLES + 300);
    check(preambles == 1 && arms == 2, $sformatf("%0d preambles and %0d pulses", preambles, arms));
  endtask

  task automatic case_ring(input real ratio);
    real saved;
    saved = ring_period_ps;
    ring_period_ps = 8.0 * 1250.0 / ratio;
    start_case($sformatf("ring_%0.0fx_clk8", ratio), 1250.0, 600.0);
    check_lock(250);
    wait_cycles(250);
    check(lost_rises == 0 && !ref_lost && locked, "ref_lost raised with clk8 running");
    ring_period_ps = saved;
  endtask

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path))
      fail_input("missing +params=<analog parameter file>");
    read_parameters(path);
    take_parameters();
    $display("logic_tb: parameters from %s, tap %0.2f ps, largest fine step %0.2f ps",
             path, tap_ps, step_limit);
    ring_period_ps = 1.0e6 / ring_mhz;
    ring_phase_ps  = 3100.0;

    case_lock(1.0e6 / 600.0, 150.0);
    case_lock(1.0e6 / 600.0, 600.0);
    case_lock(1250.0, 150.0);
    case_lock(1250.0, 600.0);
    case_cal_fail("overrun_band", channel_for_taps(65.5), 0, 1);
    case_cal_fail("no_return", 600.0, 1, 2);
    case_cal_fail("broken_band", 600.0, 2, 1);
    case_cal_fail("no_return_stray_tap", 600.0, 3, 2);
    case_cal_fail("held_return", channel_for_taps(30.5), 4, 1);
    case_period_edges("period_two_edges", 30.7, 2.0, 2);
    case_period_edges("period_five_edges", 13.44, 1.0, 5);
    case_period_fail("period_one_edge", 63.5, 0);
    case_period_fail("period_uninverted", 17.94, 1);
    case_period_fail("period_flops_low", 17.94, 2);
    case_fail_outage();
    case_window_end(1'b0);
    case_window_end(1'b1);
    case_maintain_end(1'b0);
    case_maintain_end(1'b1);
    case_ref_lost();
    case_ref_slow();
    case_override();
    case_recalibrate();
    case_recalibrate_frozen();
    case_recalibrate_clear();
    case_recalibrate_boot();
    case_die1_reset();
    case_ring(1.0);
    case_ring(2.0);

    $display("logic_tb: %0d checks", passed + failed);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "logic testbench failed");
    $finish(0);
  end

endmodule

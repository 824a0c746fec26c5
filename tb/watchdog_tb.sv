// Watchdog testbench
`timescale 1ns/1ps

module watchdog_tb;

  logic    ring_clk = 1'b0;
  logic    clk8 = 1'b0;
  logic    rst_b = 1'b1;
  logic    ref_lost;
  realtime ring_period = 6.0;

  int passed = 0;
  int failed = 0;
  int rises = 0;
  int falls = 0;
  int ring_edges = 0;
  int edges_at_rise = -1;
  int clk8_edges = 0;
  int clk8_at_fall = -1;
  int mark;
  bit watch_unknown = 1'b0;

  watchdog dut (
    .ring_clk (ring_clk),
    .clk8     (clk8),
    .rst_b    (rst_b),
    .ref_lost (ref_lost)
  );

  always #(ring_period / 2) ring_clk = ~ring_clk;

  // Count ring edges since the last clk8 rise, and clk8 rises
  always @(posedge ring_clk) ring_edges++;
  always @(posedge clk8) begin
    ring_edges = 0;
    clk8_edges++;
  end

  // Record every flag edge
  always @(posedge ref_lost) begin
    rises++;
    edges_at_rise = ring_edges;
  end
  always @(negedge ref_lost) begin
    falls++;
    clk8_at_fall = clk8_edges;
  end

  // Fail on an unknown flag at any time after the first reset
  always @(ref_lost or posedge ring_clk)
    if (watch_unknown && $isunknown(ref_lost)) begin
      failed++;
      $display("FAIL at %0t: ref_lost is unknown", $time);
    end

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0t: %s", $time, what);
    end
  endtask

  // Run clk8 for a number of rising edges, starting an offset after a ring edge
  task automatic run_clk8(input realtime period, input int cycles, input realtime offset);
    @(posedge ring_clk);
    #(offset);
    repeat (cycles) begin
      clk8 = 1'b1;
      #(period / 2);
      clk8 = 1'b0;
      #(period / 2);
    end
  endtask

  // Run clk8 whose period walks across one whole ring period in a given number of cycles
  task automatic run_beat(input realtime period, input int cycles);
    realtime detuned;
    detuned = period + ring_period / cycles;
    run_clk8(detuned, cycles, 0.0);
  endtask

  task automatic wait_ring(input int cycles);
    repeat (cycles) @(posedge ring_clk);
    #0.01;
  endtask

  // Start from reset with the flag low and a running clk8
  task automatic restart(input realtime period);
    clk8 = 1'b0;
    rst_b = 1'b0;
    #1;
    check(ref_lost === 1'b0, "ref_lost is not low in reset");
    wait_ring(3);
    rst_b = 1'b1;
    rises = 0;
    falls = 0;
    run_clk8(period, 8, 1.0);
  endtask

  // Run clk8 at one rate and expect no flag at all
  task automatic expect_quiet(input realtime period, input int cycles, input realtime offset, input string what);
    int earlier;
    earlier = rises;
    run_clk8(period, cycles, offset);
    check(rises == earlier && ref_lost === 1'b0, $sformatf("%s: %0d false flags", what, rises - earlier));
  endtask

  // Stop clk8 after a rise, high or low, and expect the flag after 15 ring edges
  // Two edges fill the synchroniser, a third registers the change, and twelve
  // quiet edges follow.
  task automatic expect_trip(input realtime period, input bit level, input string what);
    int earlier;
    earlier = rises;
    run_clk8(period, 4, 1.0);
    clk8 = 1'b1;
    #(period / 2);
    clk8 = level;
    wait_ring(40);
    check(rises == earlier + 1 && ref_lost === 1'b1, $sformatf("%s: %0d flags after the stop", what, rises - earlier));
    check(edges_at_rise == 15, $sformatf("%s: flag after %0d ring edges, expected 15", what, edges_at_rise));
    $display("watchdog: %s, flag %0d ring edges after the last clk8 rise", what, edges_at_rise);
  endtask

  initial begin
    $display("watchdog: reset");
    #0.5;
    rst_b = 1'b0;
    #0.5;
    check(ref_lost === 1'b0, "ref_lost is not low in reset");
    watch_unknown = 1'b1;
    wait_ring(4);
    check(ref_lost === 1'b0, "ref_lost left reset while rst_b is low");
    rst_b = 1'b1;

    // Rates of the review case: clk8 at 1x and 1/2x the ring
    run_clk8(6.0, 8, 1.0);
    for (int step = 0; step < 4; step++) begin
      expect_quiet(6.0, 100, step * 1.5, $sformatf("clk8 at 1x, offset %.1f ns", step * 1.5));
      expect_quiet(12.0, 60, step * 1.5, $sformatf("clk8 at 1/2x, offset %.1f ns", step * 1.5));
    end
    mark = rises;
    run_beat(6.0, 64);
    run_beat(12.0, 64);
    check(rises == mark, "clk8 beating through 1x and 1/2x raised the flag");
    $display("watchdog: clk8 at 1x and 1/2x the ring, %0d flags", rises);

    // Limits of the ranges: a 100 MHz ring at 1x, a 300 MHz ring under a 75 MHz clk8
    ring_period = 10.0;
    restart(10.0);
    expect_quiet(10.0, 100, 2.5, "100 MHz ring, 100 MHz clk8");
    ring_period = 10.0 / 3;
    restart(40.0 / 3);
    expect_quiet(40.0 / 3, 100, 0.7, "300 MHz ring, 75 MHz clk8");
    $display("watchdog: range limits, %0d flags", rises);

    // Trip threshold: 11 quiet ring cycles hold, 12 trip
    ring_period = 6.0;
    restart(6.0);
    expect_quiet(12 * 6.0, 20, 1.0, "clk8 every 12 ring cycles");
    mark = rises;
    run_clk8(13 * 6.0, 4, 1.0);
    check(rises == mark + 1 && ref_lost === 1'b1, "clk8 every 13 ring cycles did not raise the flag");

    // Changes slower than the trip never clear the flag
    mark = falls;
    run_clk8(13 * 6.0, 20, 1.0);
    check(falls == mark && ref_lost === 1'b1, "changes every 13 ring cycles cleared the flag");
    $display("watchdog: trip at 12 quiet ring cycles");

    // Stops at both levels, held
    restart(12.0);
    expect_trip(12.0, 1'b1, "stop high");
    wait_ring(300);
    check(ref_lost === 1'b1 && falls == 0, "the flag fell during a long stop high");
    restart(12.0);
    expect_trip(12.0, 1'b0, "stop low");
    wait_ring(300);
    check(ref_lost === 1'b1 && falls == 0, "the flag fell during a long stop low");

    // Return: seven changes hold the flag, the eighth clears it
    clk8 = 1'b0;
    run_clk8(4 * 6.0, 7, 1.0);
    wait_ring(40);
    check(ref_lost === 1'b1 && falls == 0, "a burst of seven changes cleared the flag");
    mark = clk8_edges;
    run_clk8(4 * 6.0, 12, 1.0);
    check(ref_lost === 1'b0 && falls == 1, "the flag did not clear on the return");
    check(clk8_at_fall - mark == 8, $sformatf("the flag cleared after %0d changes, expected 8", clk8_at_fall - mark));
    $display("watchdog: return clears the flag after %0d changes", clk8_at_fall - mark);
    expect_quiet(12.0, 40, 1.0, "after the return");

    // Return at 1x and 1/2x
    restart(6.0);
    expect_trip(6.0, 1'b1, "stop high at 1x");
    run_clk8(6.0, 24, 1.0);
    check(ref_lost === 1'b0, "return at 1x did not clear the flag");
    expect_trip(12.0, 1'b0, "stop low at 1/2x");
    run_clk8(12.0, 24, 1.0);
    check(ref_lost === 1'b0, "return at 1/2x did not clear the flag");

    // Reset while the flag is up
    expect_trip(12.0, 1'b1, "stop ahead of a reset");
    rst_b = 1'b0;
    #0.1;
    check(ref_lost === 1'b0, "reset did not clear a raised flag at once");
    wait_ring(3);
    rst_b = 1'b1;
    expect_quiet(12.0, 40, 1.0, "after a reset");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "watchdog testbench failed");
    $finish(0);
  end

endmodule

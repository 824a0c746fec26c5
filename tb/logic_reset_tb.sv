// Reset testbench of the whole logic
`timescale 1ns/1ps

module logic_reset_tb;

  localparam int OUTPUTS = 20;

  logic        clk8 = 1'b0;
  logic        ring_clk = 1'b0;
  logic        run_clocks = 1'b0;
  logic        rst_b = 1'b1;
  logic        por_b = 1'b1;
  logic        early = 1'b0;
  logic [63:0] q = '0;
  logic        reg_write = 1'b0;
  logic [2:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  `include "tb/logic_dut.svh"

  always #5 if (run_clocks) clk8 = ~clk8;
  always #2.8 if (run_clocks) ring_clk = ~ring_clk;

  string       names [OUTPUTS] = '{"pg_arm", "mirror_mode", "mirror_start", "mirror_stop",
                                   "preamble", "txdrv_en", "txdrv_hold_low", "locked",
                                   "cal_fail", "ref_lost", "cdl_turn_a", "cdl_turn_b",
                                   "cdl_weight", "mirror_turn_a", "mirror_turn_b",
                                   "mirror_weight", "reg_rdata", "reg_rdata_all",
                                   "cdl_enable", "mirror_enable"};
  logic [63:0] unknown [OUTPUTS];
  int          samples = 0;
  int          passed = 0;
  int          failed = 0;

  // Mark the unknown bits of one output
  // Each output is taken apart, because Icarus 13 gives a false x for a wide
  // concatenation.
  task automatic mark(input int index, input logic [63:0] value, input int width);
    for (int i = 0; i < width; i++)
      if ($isunknown(value[i]))
        unknown[index][i] = 1'b1;
  endtask

  task automatic mark_all();
    logic [15:0] data;
    mark(0, 64'(pg_arm), 1);
    mark(1, 64'(mirror_mode), 1);
    mark(2, 64'(mirror_start), 1);
    mark(3, 64'(mirror_stop), 1);
    mark(4, 64'(preamble), 1);
    mark(5, 64'(txdrv_en), 1);
    mark(6, 64'(txdrv_hold_low), 1);
    mark(7, 64'(locked), 1);
    mark(8, 64'(cal_fail), 1);
    mark(9, 64'(ref_lost), 1);
    mark(10, cdl_turn_a, 64);
    mark(11, cdl_turn_b, 64);
    mark(12, 64'(cdl_weight), 8);
    mark(13, mirror_turn_a, 64);
    mark(14, mirror_turn_b, 64);
    mark(15, 64'(mirror_weight), 8);
    mark(16, 64'(reg_rdata), 16);
    mark(18, 64'(cdl_enable), 16);
    mark(19, 64'(mirror_enable), 16);

    // Read every register address
    for (int address = 0; address < 8; address++) begin
      reg_addr = 3'(address);
      #0.01;
      data = reg_rdata;
      mark(17, 64'(data), 16);
    end
  endtask

  task automatic sample(input string where);
    int count_start, count_end;
    count_start = 0;
    for (int k = 0; k < OUTPUTS; k++)
      count_start += $countones(unknown[k]);
    mark_all();
    samples++;
    count_end = 0;
    for (int k = 0; k < OUTPUTS; k++)
      count_end += $countones(unknown[k]);
    if (count_end == count_start) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0t: %0d new unknown output bits %s", $time, count_end - count_start, where);
    end
  endtask

  initial begin
    int seed;
    seed = 11;
    for (int k = 0; k < OUTPUTS; k++)
      unknown[k] = '0;

    // Show that the sampling sees the unknown outputs before any reset
    #1;
    mark_all();
    begin
      int total;
      total = 0;
      for (int k = 0; k < OUTPUTS; k++)
        total += $countones(unknown[k]);
      $display("logic_reset: %0d unknown output bits before the first reset", total);
      if (total == 0) begin
        failed++;
        $display("FAIL: no unknown output before the first reset, so the sampling is not shown to work");
      end else begin
        passed++;
      end
      for (int k = 0; k < OUTPUTS; k++)
        unknown[k] = '0;
    end

    // Power-on reset with no clock
    por_b = 1'b0;
    rst_b = 1'b0;
    #1;
    sample("in power-on reset with no clock");
    rst_b = 1'b1;
    #1;
    sample("in power-on reset alone");

    // Both resets with the clocks running
    rst_b = 1'b0;
    run_clocks = 1'b1;
    repeat (8) begin
      @(negedge clk8);
      sample("in reset with clk8 running");
    end
    $display("logic_reset: %0d samples in reset", samples);

    // Release and run on random inputs
    por_b = 1'b1;
    #2;
    rst_b = 1'b1;
    repeat (600) begin
      @(negedge clk8);
      early = $urandom(seed) % 2;
      q = {$urandom(seed), $urandom(seed)};
      reg_write = ($urandom(seed) % 16) == 0;
      reg_wdata = $urandom(seed);
      sample("after release");
      reg_write = 1'b0;
    end
    $display("logic_reset: %0d samples after release", samples);

    // Die-1 reset alone, then release
    rst_b = 1'b0;
    repeat (4) begin
      @(negedge clk8);
      sample("in a die-1 reset");
    end
    rst_b = 1'b1;
    repeat (100) begin
      @(negedge clk8);
      early = $urandom(seed) % 2;
      sample("after a die-1 reset");
    end

    // Stop clk8 and let the watchdog trip
    run_clocks = 1'b0;
    #1;
    fork
      forever #2.8 ring_clk = ~ring_clk;
      begin
        #200;
        sample("with clk8 stopped");
      end
    join_any
    disable fork;

    begin
      int total;
      total = 0;
      for (int k = 0; k < OUTPUTS; k++) begin
        if (unknown[k] != '0)
          $display("logic_reset: %s has %0d unknown bits", names[k], $countones(unknown[k]));
        total += $countones(unknown[k]);
      end
      $display("logic_reset: %0d samples, ref_lost %0d with clk8 stopped", samples, ref_lost);
      $display("unknown_outputs = %0d", total);
    end
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "reset testbench failed");
    $finish(0);
  end

endmodule

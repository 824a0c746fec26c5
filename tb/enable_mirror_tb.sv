// Mirror enable testbench of the whole logic
`timescale 1ns/1ps

module enable_mirror_tb;

  logic        clk8 = 1'b0;
  logic        ring_clk = 1'b0;
  logic        rst_b = 1'b0;
  logic        por_b = 1'b0;
  logic        early = 1'b0;
  // A clean band with its leading edge at tap 37, and the transistor period
  // word of the typical corner at 800 MHz
  localparam logic [63:0] ROUND_TRIP_WORD = 64'haaaaaa95555aaaaa;
  localparam logic [63:0] PERIOD_WORD = 64'haa552a954aa552a9;
  logic [63:0] q = ROUND_TRIP_WORD;
  logic        reg_write = 1'b0;
  logic [2:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  `include "tb/logic_dut.svh"

  logic [15:0] groups_now, groups_before;
  int          captures = 0;
  int          held = 0;
  int          entries = 0;
  bit          was_capturing = 1'b0;
  int          passed = 0;
  int          failed = 0;
  int          cycle = 0;

  always #5 clk8 = !clk8;
  always #2.8 ring_clk = !ring_clk;

  `include "tb/enable_checks.svh"

  // Give each capture its own word
  always @(posedge pg_arm)
    q = ROUND_TRIP_WORD;

  always @(posedge mirror_start)
    q = PERIOD_WORD;

  // Check both lines' enables after every edge
  // The mirror runs whole from the very edge that raises mirror_mode, and
  // otherwise keeps the groups of its hold on this edge and the edge before.
  always @(negedge clk8) begin
    if (por_b) begin
      groups_now = groups_for(mirror_turn_a, mirror_turn_b);
      if (mirror_mode) begin
        check(mirror_enable == 16'hffff, $sformatf("mirror enable %04h while capturing", mirror_enable));
        captures++;
        if (!was_capturing)
          entries++;
      end else begin
        check(mirror_enable == (groups_now | groups_before),
              $sformatf("mirror enable %04h, expected %04h", mirror_enable, groups_now | groups_before));
        held++;
      end
      check((cdl_enable & groups_for(cdl_turn_a, cdl_turn_b)) == groups_for(cdl_turn_a, cdl_turn_b),
            $sformatf("cdl enable %04h misses the groups of its turns", cdl_enable));
      was_capturing = mirror_mode;
      groups_before = groups_now;
      cycle++;
    end
  end

  task automatic cycles(input int count);
    repeat (count) @(posedge clk8);
    #1;
  endtask

  // Request a recalibration through the control register
  task automatic recalibrate();
    @(negedge clk8);
    reg_addr  = 3'd5;
    reg_wdata = 16'h0001;
    reg_write = 1'b1;
    @(negedge clk8);
    reg_write = 1'b0;
    reg_wdata = '0;
  endtask

  initial begin
    $display("enable_mirror: power-on reset");
    #12;
    check(mirror_enable == 16'h0003 && cdl_enable == 16'h0003,
          $sformatf("enables %04h and %04h in reset, not 0003", mirror_enable, cdl_enable));
    por_b = 1'b1;
    groups_before = groups_for(mirror_turn_a, mirror_turn_b);
    #20;
    rst_b = 1'b1;

    // Calibrate, preset and search
    $display("enable_mirror: calibration into the search");
    fork
      begin
        cycles(400);
      end
      forever begin
        cycles(7);
        early = !early;
      end
    join_any
    disable fork;
    $display("enable_mirror: hold %0d, code %0d", dut.hold, dut.code);
    check(dut.hold != 0, "the calibration set no hold");

    // Reset die 1 while searching
    $display("enable_mirror: die-1 reset");
    rst_b = 1'b0;
    cycles(3);
    rst_b = 1'b1;
    cycles(20);

    // Recalibrate by register
    $display("enable_mirror: recalibration request");
    recalibrate();
    cycles(500);

    $display("enable_mirror: %0d edges, %0d capturing in %0d entries, %0d held", cycle, captures, entries, held);
    check(entries >= 2 && held >= 100, "too few captures or held cycles were exercised");
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "mirror enable testbench failed");
    $finish(0);
  end

endmodule

// Forward enable testbench
`timescale 1ns/1ps

module enable_tb;

  logic        clk8 = 1'b0;
  logic        por_b = 1'b0;
  logic        reset_b = 1'b0;
  logic        early = 1'b0;
  logic        track = 1'b0;
  logic        restart = 1'b0;
  logic        halt = 1'b0;
  logic        seek = 1'b0;
  logic [8:0]  seek_code = 9'd0;
  logic        load = 1'b0;
  logic [8:0]  load_code = 9'd0;
  logic [63:0] turn_a, turn_b;
  logic [7:0]  weight;
  logic [15:0] enable;
  logic [8:0]  code;
  logic        locked, leave, leave_up;

  logic [15:0] needed, needed_before;
  int          shrinks = 0;
  int          grows = 0;
  int          passed = 0;
  int          failed = 0;
  int          cycle = 0;

  bbctl dut (.*);

  always #5 clk8 = !clk8;

  `include "tb/enable_checks.svh"

  // Check the registered enable after every edge
  // It must hold the groups of the selects sent on this edge and of those
  // sent on the edge before, and nothing more.
  always @(negedge clk8) begin
    if (por_b) begin
      needed = groups_for(turn_a, turn_b);
      check((enable & needed) == needed,
            $sformatf("enable %04h misses groups %04h of turns %0d and %0d",
                      enable, needed & ~enable, $clog2(turn_a), $clog2(turn_b)));
      check(enable == (needed | needed_before),
            $sformatf("enable %04h, expected %04h (now %04h, before %04h)",
                      enable, needed | needed_before, needed, needed_before));
      if ((needed_before & ~needed) != '0)
        shrinks++;
      if ((needed & ~needed_before) != '0)
        grows++;
      needed_before = needed;
      cycle++;
    end
  end

  task automatic cycles(input int count);
    repeat (count) @(posedge clk8);
    #1;
  endtask

  initial begin
    // Hold power-on reset
    $display("enable: power-on reset");
    #12;
    check(enable == 16'h0003, $sformatf("enable %04h in reset, not 0003", enable));
    por_b = 1'b1;
    reset_b = 1'b1;
    needed_before = groups_for(turn_a, turn_b);
    cycles(2);

    // Load a preset far up the line
    $display("enable: load from code 0 to 300");
    load = 1'b1;
    load_code = 9'd300;
    cycles(1);
    load = 1'b0;
    check(enable == 16'h07ff, $sformatf("enable %04h after the load to 300, not 07ff", enable));
    cycles(2);

    // Search up and down by fine steps, through several turn moves
    $display("enable: fine steps up and down from 300");
    track = 1'b1;
    early = 1'b1;
    cycles(120);
    early = 1'b0;
    cycles(240);
    track = 1'b0;
    $display("enable: fine search ended at code %0d", code);

    // Walk a period down and back up, one fine step a cycle
    $display("enable: period move down to 120 and up to 420");
    seek = 1'b1;
    seek_code = 9'd120;
    cycles(400);
    check(code == 9'd120, $sformatf("walk down ended at %0d, not 120", code));
    seek_code = 9'd420;
    cycles(400);
    check(code == 9'd420, $sformatf("walk up ended at %0d, not 420", code));
    seek = 1'b0;

    // Load a code far down, then jump back up
    $display("enable: load down to 40 and up to 480");
    load = 1'b1;
    load_code = 9'd40;
    cycles(1);
    check(enable == 16'h7fff, $sformatf("enable %04h on the load down from 420, not 7fff", enable));
    load = 1'b0;
    cycles(1);
    check(enable == 16'h0007, $sformatf("enable %04h a cycle after the load down, not 0007", enable));
    load = 1'b1;
    load_code = 9'd480;
    cycles(1);
    load = 1'b0;
    check(enable == 16'hffff, $sformatf("enable %04h after the load up, not ffff", enable));
    cycles(3);

    $display("enable: %0d edges, %0d grew and %0d shrank the needed groups", cycle, grows, shrinks);
    check(grows >= 5 && shrinks >= 5, $sformatf("only %0d growths and %0d shrinks were exercised", grows, shrinks));
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "enable testbench failed");
    $finish(0);
  end

endmodule

// Reset testbench
`timescale 1ns/1ps

module reset_tb;

  logic        clk8 = 1'b0;
  logic        run_clock = 1'b0;
  logic        rst_b = 1'b1;
  logic        early = 1'b0;
  logic [8:0]  preset = 9'd0;
  logic [63:0] turn_a, turn_b;
  logic [7:0]  weight;
  logic [8:0]  code;
  logic        locked;

  logic [2:0]  din = 3'b000;
  logic [17:0] status;
  logic [31:0] turn_b_high, turn_b_low, turn_a_high, turn_a_low;

  int passed = 0;
  int failed = 0;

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

  bbctl_cosim wrapper (
    .din         (din),
    .status      (status),
    .turn_b_high (turn_b_high),
    .turn_b_low  (turn_b_low),
    .turn_a_high (turn_a_high),
    .turn_a_low  (turn_a_low)
  );

  always #5 if (run_clock) clk8 = ~clk8;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0t: %s", $time, what);
    end
  endtask

  function automatic bit core_known();
    return !$isunknown(turn_a) && !$isunknown(turn_b) && !$isunknown(weight) &&
           !$isunknown(code) && !$isunknown(locked);
  endfunction

  function automatic bit wrapper_known();
    return !$isunknown(status) && !$isunknown(turn_b_high) && !$isunknown(turn_b_low) &&
           !$isunknown(turn_a_high) && !$isunknown(turn_a_low);
  endfunction

  initial begin
    int wrapper_preset;
    int seed;
    int presets;

    seed    = 7;
    presets = 0;

    // Check the cosim wrapper with din held at 0 from the start
    // din never changes here, as under ivlng, so only the wrapper's own reset
    // pulse can clear the core.
    #1;
    if (!$value$plusargs("preset=%d", wrapper_preset))
      wrapper_preset = -1;
    $display("reset: cosim wrapper with din = 000 since time 0, preset %0d", wrapper_preset);
    check(wrapper_known(), "cosim wrapper output unknown");
    check(status[16:8] == 9'(wrapper_preset), $sformatf("cosim wrapper code %0d", status[16:8]));
    din = 3'b010;
    repeat (6) begin
      #5 din[2] = ~din[2];
      check(wrapper_known(), "cosim wrapper output unknown after release");
    end

    // Check the filter before reset, in reset with no clock and after release
    $display("reset: outputs before the first reset are %s", core_known() ? "known" : "unknown");
    for (int value = 0; value < 512; value += 37) begin
      preset = 9'(value);
      rst_b  = 1'b1;
      #1 rst_b = 1'b0;
      #1;
      check(core_known(), $sformatf("preset %0d: unknown output in reset", value));
      presets++;
    end
    $display("reset: %0d presets checked in reset with no clock", presets);

    preset    = 9'd300;
    rst_b     = 1'b0;
    run_clock = 1'b1;
    repeat (4) @(negedge clk8)
      check(core_known(), "unknown output in reset with clk8 running");
    rst_b = 1'b1;
    repeat (64) begin
      @(negedge clk8);
      early = $random(seed) & 1;
      check(core_known(), "unknown output after release");
    end
    $display("reset: known for 64 cycles after release, code %0d", code);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "reset testbench failed");
    $finish(0);
  end

endmodule

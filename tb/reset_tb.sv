// Reset testbench of the co-simulation wrapper
`timescale 1ns/1ps

module reset_tb;

  logic [2:0]  din = 3'b000;
  logic [17:0] status;
  logic [31:0] turn_b_high, turn_b_low, turn_a_high, turn_a_low;

  int passed = 0;
  int failed = 0;

  bbctl_cosim wrapper (.*);

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0t: %s", $time, what);
    end
  endtask

  function automatic bit wrapper_known();
    return !$isunknown(status) && !$isunknown(turn_b_high) && !$isunknown(turn_b_low) &&
           !$isunknown(turn_a_high) && !$isunknown(turn_a_low);
  endfunction

  // Step din's clk8 once
  task automatic clock();
    #5 din[2] = 1'b1;
    #5 din[2] = 1'b0;
  endtask

  // Run with early held and return the code
  task automatic run(input bit early, input int cycles, output int code);
    din[0] = early;
    repeat (cycles) begin
      clock();
      check(wrapper_known(), "cosim wrapper output unknown after release");
    end
    code = status[16:8];
    if (early)
      $display("reset: code %0d after %0d cycles early", code, cycles);
    else
      $display("reset: code %0d after %0d cycles late", code, cycles);
  endtask

  initial begin
    int preset, code;

    // Check the wrapper with din held at 0 from the start
    // din never changes here, as under ivlng, so only the wrapper's own reset
    // and load edge can set the code.
    #1;
    if (!$value$plusargs("preset=%d", preset))
      preset = -1;
    $display("reset: cosim wrapper with din = 000 since time 0, preset %0d", preset);
    check(wrapper_known(), "cosim wrapper output unknown");
    check(status[16:8] == 9'(preset), $sformatf("cosim wrapper code %0d", status[16:8]));

    // Hold rst_b low with clk8 running
    repeat (4) begin
      clock();
      check(wrapper_known() && status[16:8] == 9'(preset), "code moved in reset");
    end

    // Release and step up, then down
    din[1] = 1'b1;
    run(1'b1, 12, code);
    check(code > preset, "the code did not rise while early");
    run(1'b0, 24, code);
    check(code < preset, "the code did not fall while late");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "reset testbench failed");
    $finish(0);
  end

endmodule

// Switching activity of the logic in maintain
`timescale 1ps/1fs

module logic_power_tb;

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

  // Count channel updates larger than one fine step, as the logic bench does
  int jumps = 0;

  task automatic line_watch(input int earlier, input int later, input bit driven);
    real change;
    if (!driven || earlier == later)
      return;
    change = line_delay(later) - line_delay(earlier);
    if (earlier < 0 || later < 0 || change > step_limit || change < -step_limit)
      jumps++;
  endtask

  task automatic fail_run(input string message);
    $fdisplay(32'h8000_0002, "error: %s", message);
    $fatal(1);
  endtask

  initial begin
    string path, vcd;
    real   window_ns;
    int    cycles, updates;
    logic [7:0] last_weight;

    if (!$value$plusargs("params=%s", path))
      fail_input("missing +params=<analog parameter file>");
    if (!$value$plusargs("vcd=%s", vcd))
      fail_input("missing +vcd=<file>");
    if (!$value$plusargs("window_ns=%f", window_ns) || window_ns < 1000.0)
      fail_input("missing +window_ns, or a window under 1000 ns");
    read_parameters(path);
    take_parameters();

    // Run at 800 MHz with 600 ps of channel and the ring of the parameter file
    period_ps      = 1250.0;
    channel_ps     = 600.0;
    ring_period_ps = 1.0e6 / ring_mhz;
    ring_phase_ps  = 3100.0;
    $display("logic_power_tb: parameters from %s, 800 MHz, channel 600 ps, ring %0.1f MHz", path, ring_mhz);

    // Reset, calibrate and lock
    ref_running = 1'b1;
    #(10.0 * period_ps);
    por_b = 1'b1;
    #(3.0 * period_ps);
    rst_b = 1'b1;
    cycles = 0;
    while (!locked && cycles < 400) begin
      @(posedge clk8);
      cycles++;
    end
    if (!locked)
      fail_run($sformatf("no lock within %0d controller cycles", cycles));
    $display("logic_power_tb: locked after %0d controller cycles at code %0d", cycles, code_now());

    // Settle into maintain, then dump a window
    repeat (64) @(posedge clk8);
    if (!locked || cal_fail || ref_lost)
      fail_run("lock lost before the window");
    $dumpfile(vcd);
    $dumpvars(0, dut);
    updates     = 0;
    last_weight = cdl_weight;
    fork
      #(window_ns * 1000.0);
      forever begin
        @(posedge clk8);
        if (cdl_weight != last_weight)
          updates++;
        last_weight = cdl_weight;
      end
    join_any
    disable fork;
    $dumpflush;
    if (!locked || jumps != 0)
      fail_run($sformatf("locked %0d and %0d channel jumps in the window", locked, jumps));
    $display("logic_power_tb: window %0.0f ns in maintain, %0d weight updates, code %0d", window_ns, updates,
             code_now());
    $display("logic_power_tb: done");
    $finish(0);
  end

endmodule

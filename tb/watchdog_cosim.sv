// Watchdog for d_cosim
`timescale 1ns/1ps

// din = {ring_clk, clk8, rst_b} and status = {ref_lost}, most significant
// bit first, as the deck lists the nodes.
module watchdog_cosim (
  input  logic [2:0] din,
  output logic [0:0] status
);

  logic       ring_clk, clk8, rst_b;
  logic [1:0] boot = 2'd2;
  logic       rst_b_core;
  logic       ref_lost;

  assign {ring_clk, clk8, rst_b} = din;

  // Pulse the reset once every process waits
  // ivlng drives din at the start of the run, before the flops wait for an
  // edge, so that first reset edge can be lost. The core therefore sees its
  // own reset edge at time 0 and follows din one picosecond later.
  initial begin
    #0 boot = 2'd1;
    #0.001 boot = 2'd0;
  end

  assign rst_b_core = (boot == 2'd2) ? 1'b1 :
                      (boot == 2'd1) ? 1'b0 : rst_b;

  watchdog core (
    .ring_clk (ring_clk),
    .clk8     (clk8),
    .rst_b    (rst_b_core),
    .ref_lost (ref_lost)
  );

  assign status = ref_lost;

endmodule

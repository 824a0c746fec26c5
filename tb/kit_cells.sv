// Simulation models of the kit cells placed in the RTL
`timescale 1ns/1ps

// Clock gate: the enable is latched while CLK is low
module sky130_fd_sc_hd__dlclkp_1 (
  input  wire CLK,
  input  wire GATE,
  output wire GCLK
);

  reg enable;

  always @(CLK or GATE)
    if (!CLK)
      enable = GATE;

  assign GCLK = CLK & enable;

endmodule

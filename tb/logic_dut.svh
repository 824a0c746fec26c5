// Whole logic under test
// Each testbench that includes this declares the inputs clk8, ring_clk,
// rst_b, por_b, early, q, reg_write, reg_addr and reg_wdata with its own
// starting values.

  localparam int HOLD_OFFSET = 1;
  localparam int INSERTION = 70;
  localparam int PREAMBLE_CYCLES = 256;

  logic [15:0] reg_rdata;
  logic        pg_arm, mirror_mode, mirror_start, mirror_stop, preamble;
  logic        txdrv_en, txdrv_hold_low, locked, cal_fail, ref_lost;
  logic [63:0] cdl_turn_a, cdl_turn_b, mirror_turn_a, mirror_turn_b;
  logic [7:0]  cdl_weight, mirror_weight;
  logic [15:0] cdl_enable, mirror_enable;

`ifdef GATE_LEVEL
  // The synthesised netlist carries the RTL defaults, which equal these
  nagskew_logic dut (.*);
`else
  nagskew_logic #(
    .HOLD_OFFSET     (HOLD_OFFSET),
    .INSERTION       (INSERTION),
    .PREAMBLE_CYCLES (PREAMBLE_CYCLES)
  ) dut (.*);
`endif

// Register block
`timescale 1ns/1ps

module regblock (
  input  logic        clk8,
  input  logic        reset_b,
  input  logic        reg_write,
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  input  logic        locked,
  input  logic        ref_lost,
  input  logic        cal_fail,
  input  logic        frozen,
  input  logic        calibrated,
  input  logic        overriding,
  input  logic [5:0]  round_trip,
  input  logic [7:0]  period,
  input  logic [8:0]  code,
  input  logic [8:0]  hold,
  output logic        override_on,
  output logic [8:0]  override_code,
  output logic        recalibrate
);

  localparam logic [2:0] STATUS = 3'd0;
  localparam logic [2:0] CODE = 3'd1;
  localparam logic [2:0] HOLD = 3'd2;
  localparam logic [2:0] PERIOD = 3'd3;
  localparam logic [2:0] OVERRIDE = 3'd4;
  localparam logic [2:0] CONTROL = 3'd5;

  logic override_write;
  logic override_clk;

  // Take writes on clk8
  always_ff @(posedge clk8 or negedge reset_b)
    if (!reset_b)
      recalibrate <= 1'b0;
    else
      recalibrate <= reg_write && (reg_addr == CONTROL) && reg_wdata[0];

  // Clock the override register only on its own writes
  assign override_write = reg_write && (reg_addr == OVERRIDE);

  sky130_fd_sc_hd__dlclkp_1 override_gate (
    .CLK  (clk8),
    .GATE (override_write),
    .GCLK (override_clk)
  );

  always_ff @(posedge override_clk or negedge reset_b)
    if (!reset_b) begin
      override_on   <= 1'b0;
      override_code <= '0;
    end else begin
      override_on   <= reg_wdata[15];
      override_code <= reg_wdata[8:0];
    end

  // Read without a clock
  // Reads are combinational so that the held codes and ref_lost can be read
  // while the reference, and with it clk8, is missing.
  always_comb begin
    reg_rdata = '0;
    case (reg_addr)
      STATUS:   reg_rdata = {2'b00, round_trip, 2'b00, overriding, calibrated,
                             frozen || ref_lost, cal_fail, ref_lost, locked};
      CODE:     reg_rdata = {7'd0, code};
      HOLD:     reg_rdata = {7'd0, hold};
      PERIOD:   reg_rdata = {8'd0, period};
      OVERRIDE: reg_rdata = {override_on, 6'd0, override_code};
      default:  reg_rdata = '0;
    endcase
  end

endmodule

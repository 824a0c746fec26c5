// nagskew controller
`timescale 1ns/1ps

module nagskew_logic #(
  // Leading edge truncates half a tap on average, a quarter tap of the hold
  parameter int HOLD_OFFSET = 1,
  // Loop delay outside the codes, from the transistor probe at typical
  parameter int INSERTION = 70,
  parameter int PREAMBLE_CYCLES = 256,
  parameter int QUIET_CYCLES = 8,
  parameter int CAPTURE_CYCLES = 3
) (
  input  logic        clk8,
  input  logic        ring_clk,
  input  logic        rst_b,
  input  logic        por_b,

  // pg, mirror and txdrv
  output logic        pg_arm,
  output logic        mirror_mode,      // 1: the line runs from start, and stop clocks the capture
  output logic        mirror_start,     // 1: start is the reference, predly bypassed
  output logic        mirror_stop,      // 1: stop is the next reference edge, not the channel return
  input  logic [63:0] q,
  output logic        txdrv_en,
  output logic        txdrv_hold_low,
  output logic        preamble,         // 1: drive the channel high for die 2's arming timer

  // Line codes
  output logic [63:0] cdl_turn_a,
  output logic [63:0] cdl_turn_b,
  output logic [7:0]  cdl_weight,
  output logic [63:0] mirror_turn_a,
  output logic [63:0] mirror_turn_b,
  output logic [7:0]  mirror_weight,
  output logic [15:0] cdl_enable,       // forward groups of each line, 1: running
  output logic [15:0] mirror_enable,
  input  logic        early,

  // Registers and status
  input  logic        reg_write,
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic        locked,
  output logic        cal_fail,
  output logic        ref_lost
);

  logic       hold_request;
  logic       override_on;
  logic [8:0] override_code;
  logic       recalibrate;
  logic [8:0] code, hold;
  logic [5:0] round_trip;
  logic [7:0] period;
  logic       calibrated, frozen, overriding;
  logic       in_lock;

  watchdog guard (
    .ring_clk (ring_clk),
    .clk8     (clk8),
    .rst_b    (rst_b & por_b),
    .ref_lost (ref_lost)
  );

  sequencer #(
    .HOLD_OFFSET     (HOLD_OFFSET),
    .INSERTION       (INSERTION),
    .PREAMBLE_CYCLES (PREAMBLE_CYCLES),
    .QUIET_CYCLES    (QUIET_CYCLES),
    .CAPTURE_CYCLES  (CAPTURE_CYCLES)
  ) control (
    .clk8          (clk8),
    .rst_b         (rst_b),
    .por_b         (por_b),
    .ref_lost      (ref_lost),
    .early         (early),
    .q             (q),
    .override_on   (override_on),
    .override_code (override_code),
    .recalibrate   (recalibrate),
    .pg_arm        (pg_arm),
    .mirror_mode   (mirror_mode),
    .mirror_start  (mirror_start),
    .mirror_stop   (mirror_stop),
    .preamble      (preamble),
    .txdrv_en      (txdrv_en),
    .hold_request  (hold_request),
    .cdl_turn_a    (cdl_turn_a),
    .cdl_turn_b    (cdl_turn_b),
    .cdl_weight    (cdl_weight),
    .mirror_turn_a (mirror_turn_a),
    .mirror_turn_b (mirror_turn_b),
    .mirror_weight (mirror_weight),
    .cdl_enable    (cdl_enable),
    .mirror_enable (mirror_enable),
    .code          (code),
    .hold          (hold),
    .round_trip    (round_trip),
    .period        (period),
    .locked        (in_lock),
    .cal_fail      (cal_fail),
    .calibrated    (calibrated),
    .frozen        (frozen),
    .overriding    (overriding)
  );

  regblock registers (
    .clk8          (clk8),
    .reset_b       (rst_b & por_b),
    .reg_write     (reg_write),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_rdata     (reg_rdata),
    .locked        (locked),
    .ref_lost      (ref_lost),
    .cal_fail      (cal_fail),
    .frozen        (frozen),
    .calibrated    (calibrated),
    .overriding    (overriding),
    .round_trip    (round_trip),
    .period        (period),
    .code          (code),
    .hold          (hold),
    .override_on   (override_on),
    .override_code (override_code),
    .recalibrate   (recalibrate)
  );

  // Report no lock while the reference is missing, since clk8 stops with it
  assign locked = in_lock && !ref_lost;

  // Hold the channel low in reset and while the reference is missing
  // ref_lost comes from the ring domain, so it reaches the driver without a flop.
  assign txdrv_hold_low = !rst_b || !por_b || ref_lost || hold_request;

endmodule

// Bang-bang search for d_cosim
`timescale 1ns/1ps

// The ivlng bridge of ngspice 45 passes at most 32 bits a port (a wider port
// hangs the simulator), so the 146 output bits leave in five ports. Their
// order follows dout = {locked, code, weight, turn_b, turn_a}, most
// significant bit first, so one list of 146 nodes in the deck reads dout[145]
// down to dout[0].
module bbctl_cosim (
  input  logic [2:0]  din,
  output logic [17:0] status,
  output logic [31:0] turn_b_high,
  output logic [31:0] turn_b_low,
  output logic [31:0] turn_a_high,
  output logic [31:0] turn_a_low
);

  logic        clk8, rst_b, early;
  logic [8:0]  preset = '0;
  logic        booting = 1'b1;
  logic        boot_clock = 1'b0;
  logic        boot_reset_b = 1'b1;
  logic        core_clock, core_reset_b;
  logic [63:0] turn_a, turn_b;
  logic [7:0]  weight;
  logic [8:0]  code;
  logic        locked;

  assign {clk8, rst_b, early} = din;

  // Read the preset
  initial begin
    string text;
    int    value;
    value = 0;
    if (!$value$plusargs("preset=%s", text)) begin
      $display("error: bbctl_cosim needs +preset=<0..511>");
      $fatal(1);
    end
    if (text.len() == 0 || text.len() > 3) begin
      $display("error: +preset is not a number in 0..511: '%s'", text);
      $fatal(1);
    end
    for (int i = 0; i < text.len(); i++) begin
      if (text[i] < "0" || text[i] > "9") begin
        $display("error: +preset is not a number in 0..511: '%s'", text);
        $fatal(1);
      end
      value = value * 10 + (text[i] - "0");
    end
    if (value > 511) begin
      $display("error: +preset is not a number in 0..511: '%s'", text);
      $fatal(1);
    end
    preset = 9'(value);
    $display("bbctl_cosim: preset %0d", value);
  end

  // Reset the core, then load the preset, once every process waits
  // ivlng drives din at the start of the run, before the flops wait for an
  // edge, so that first reset edge can be lost. The core therefore sees its
  // own reset and a load edge of its own near time 0, and follows din from
  // 3 ps on. The decisions stay in reset through the load edge, so the first
  // clk8 edge after rst_b rises starts the settle count as in the product.
  initial begin
    #0 boot_reset_b = 1'b0;
    #0.001 boot_reset_b = 1'b1;
    #0.001 boot_clock = 1'b1;
    #0.001 booting = 1'b0;
  end

  assign core_clock   = booting ? boot_clock : clk8;
  assign core_reset_b = booting ? 1'b0 : rst_b;

  bbctl core (
    .clk8      (core_clock),
    .por_b     (boot_reset_b),
    .reset_b   (core_reset_b),
    .early     (early),
    .track     (1'b1),
    .restart   (1'b0),
    .halt      (1'b0),
    .seek      (1'b0),
    .seek_code (9'd0),
    .load      (booting),
    .load_code (preset),
    .turn_a    (turn_a),
    .turn_b    (turn_b),
    .weight    (weight),
    .code      (code),
    .locked    (locked),
    .leave     (),
    .leave_up  ()
  );

  assign status      = {locked, code, weight};
  assign turn_b_high = turn_b[63:32];
  assign turn_b_low  = turn_b[31:0];
  assign turn_a_high = turn_a[63:32];
  assign turn_a_low  = turn_a[31:0];

endmodule

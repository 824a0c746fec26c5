// Bang-bang filter for d_cosim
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
  logic [1:0]  boot = 2'd2;
  logic        rst_b_core;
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

  bbctl core (
    .clk8   (clk8),
    .rst_b  (rst_b_core),
    .early  (early),
    .preset (preset),
    .turn_a (turn_a),
    .turn_b (turn_b),
    .weight (weight),
    .code   (code),
    .locked (locked)
  );

  assign status      = {locked, code, weight};
  assign turn_b_high = turn_b[63:32];
  assign turn_b_low  = turn_b[31:0];
  assign turn_a_high = turn_a[63:32];
  assign turn_a_low  = turn_a[31:0];

endmodule

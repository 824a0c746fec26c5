// Line code map
`timescale 1ns/1ps

module codemap (
  input  logic [8:0]  code,
  input  logic        idle_up,
  output logic [63:0] turn_a,
  output logic [63:0] turn_b,
  output logic [7:0]  weight,
  output logic [15:0] enable
);

  logic [5:0] coarse;
  logic [2:0] fine;
  logic       coarse_odd;
  logic       partner_up;
  logic [5:0] partner;
  logic [5:0] unit_a;
  logic [5:0] unit_b;
  logic [3:0] drivers_b;
  logic [5:0] front;

  assign coarse = code[8:3];
  assign fine   = code[2:0];
  assign coarse_odd = code[3];

  always_comb begin
    // Place the branch that does not turn at the coarse unit
    // At f = 0 it carries no weight and may sit on either side. Unit 0 and
    // unit 63 have a neighbour on one side only, so the side is forced there.
    // Codes with c = 63 never come from the controller and are only kept legal.
    partner_up = (fine != 3'd0) || idle_up;
    if (coarse == 6'd0)
      partner_up = 1'b1;
    else if (coarse == 6'd63)
      partner_up = 1'b0;
    partner = partner_up ? coarse + 6'd1 : coarse - 6'd1;

    // Assign branches by parity (a on even units, b on odd units)
    if (!coarse_odd) begin
      unit_a    = coarse;
      unit_b    = partner;
      drivers_b = {1'b0, fine};
    end else begin
      unit_b    = coarse;
      unit_a    = partner;
      drivers_b = 4'd8 - {1'b0, fine};
    end

    // Decode one-hot turns and thermometer weight
    turn_a = 64'd1 << unit_a;
    turn_b = 64'd1 << unit_b;
    for (int i = 0; i < 8; i++)
      weight[i] = (i < drivers_b);

    // Enable the forward groups up to four units past the further turn
    // Group g holds units 4g to 4g+3.
    front = (unit_a > unit_b) ? unit_a : unit_b;
    for (int g = 0; g < 16; g++)
      enable[g] = (7'(4 * g) <= 7'(front) + 7'd4);
  end

endmodule

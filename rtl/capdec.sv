// Capture word decoder
`timescale 1ns/1ps

package capdec_pkg;

  localparam int CODE_MIN = 8;
  localparam int CODE_MAX = 503;

  // Halve the round trip in quarter taps and clamp it into the line
  function automatic logic [8:0] hold_code(input logic [5:0] leading, input int offset);
    int value;
    value = 2 * int'(leading) + offset;
    if (value < CODE_MIN)
      value = CODE_MIN;
    if (value > CODE_MAX)
      value = CODE_MAX;
    return 9'(value);
  endfunction

endpackage

module capdec #(
  parameter int OFFSET = 0
) (
  input  logic [63:0] q,
  output logic [5:0]  n,
  output logic        cal_fail,
  output logic [8:0]  hold
);

  logic [63:0] raw;
  logic [63:0] band;
  logic [63:0] starts;
  logic [6:0]  runs;

  // Undo the inversion of the odd taps
  assign raw = q ^ 64'hAAAA_AAAA_AAAA_AAAA;

  // Suppress one-tap bubbles by a majority of three neighbours
  // Odd and even taps carry the pulse in opposite polarity, and unequal rise
  // and fall delays leave the trailing edge ragged by one tap.
  always_comb begin
    for (int k = 0; k < 64; k++) begin
      logic below, above;
      below = (k == 0) ? 1'b0 : raw[k-1];
      above = (k == 63) ? 1'b0 : raw[k+1];
      band[k] = (below & raw[k]) | (raw[k] & above) | (below & above);
    end
  end

  // Mark where each run of ones begins
  assign starts = band & ~{band[62:0], 1'b0};

  // Find the leading edge and count the runs
  always_comb begin
    n    = '0;
    runs = '0;
    for (int k = 0; k < 64; k++) begin
      if (band[k])
        n = 6'(k);
      runs = runs + 7'(starts[k]);
    end
  end

  // Reject an overrun, an empty word or a broken band
  assign cal_fail = (runs != 7'd1) || (n >= 6'd62);

  assign hold = capdec_pkg::hold_code(n, OFFSET);

endmodule

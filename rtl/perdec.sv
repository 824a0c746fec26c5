// Period word decoder
`timescale 1ns/1ps

package perdec_pkg;

  // Shortest period in quarter taps
  localparam int PERIOD_MIN = 16;

  // Coarse preset window in fine codes
  localparam int PRESET_LOW = 48;
  localparam int PRESET_HIGH = 456;

  // Preset code that the sequencer loads, or -1 where none fits the window
  function automatic int preset_code(input int hold, input int period, input int insertion);
    int sum;
    if (period < PERIOD_MIN)
      return -1;
    sum = -insertion - hold;
    while (sum < PRESET_LOW)
      sum = sum + period;
    return (sum > PRESET_HIGH) ? -1 : sum;
  endfunction

endpackage

module perdec (
  input  logic        clk8,
  input  logic        reset_b,
  input  logic        start,
  input  logic [63:0] q,
  output logic        ready,
  output logic [7:0]  period,
  output logic        cal_fail
);

  localparam logic [63:0] ODD_TAPS = 64'hAAAA_AAAA_AAAA_AAAA;
  // Seven more slices after the one taken on start, a load and four division steps
  localparam int STEPS = 12;
  localparam int LOAD_STEP = 5;

  logic [66:0] padded;
  logic [2:0]  slice;
  logic [10:0] window;
  logic [8:0]  band;
  logic [7:0]  edges;
  logic [2:0]  slice_first, slice_last, slice_count;

  logic        decode_clk;
  logic [3:0]  steps;
  logic        found;
  logic [5:0]  first, last, count;
  logic [5:0]  gaps;
  logic [9:0]  dividend;
  logic        few_edges;
  logic [5:0]  divisor;
  logic [5:0]  remainder, remainder_next;
  logic [7:0]  quotient, quotient_next;

  // Undo the inversion of the odd taps, with a low tap beyond each end
  assign padded = {2'b00, q ^ ODD_TAPS, 1'b0};

  // Take eight taps a cycle, with the neighbours that the filter needs
  assign slice  = start ? 3'd0 : 3'(4'd13 - steps);
  assign window = padded[8 * slice +: 11];

  // Suppress one-tap bubbles by a majority of three neighbours
  always_comb
    for (int j = 0; j < 9; j++)
      band[j] = (window[j] & window[j+1]) | (window[j+1] & window[j+2]) | (window[j] & window[j+2]);

  // Mark the leading edge at the top of each run
  // A run that reaches tap 63 may go on past the line, so it gives no edge.
  assign edges = band[7:0] & ~band[8:1] & ~{slice == 3'd7, 7'd0};

  // Find the slice's first and last edges and count them
  always_comb begin
    slice_first = '0;
    slice_last  = '0;
    slice_count = '0;
    for (int j = 7; j >= 0; j--)
      if (edges[j])
        slice_first = 3'(j);
    for (int j = 0; j < 8; j++) begin
      if (edges[j])
        slice_last = 3'(j);
      slice_count = slice_count + 3'(edges[j]);
    end
  end

  // Round 4 x span / gaps half up as (8 x span + gaps) / (2 x gaps)
  assign gaps     = count - 6'd1;
  assign dividend = {1'b0, last - first, 3'b000} + {4'd0, gaps};

  // Divide two quotient bits a cycle, restoring the remainder
  // The top two dividend bits start as the remainder, because the quotient
  // never passes eight bits.
  logic [6:0] upper, lower;
  logic [5:0] middle;
  logic       fits_upper, fits_lower;

  assign upper          = {remainder, quotient[7]};
  assign fits_upper     = upper >= {1'b0, divisor};
  assign middle         = fits_upper ? 6'(upper - {1'b0, divisor}) : upper[5:0];
  assign lower          = {middle, quotient[6]};
  assign fits_lower     = lower >= {1'b0, divisor};
  assign remainder_next = fits_lower ? 6'(lower - {1'b0, divisor}) : lower[5:0];
  assign quotient_next  = {quotient[5:0], fits_upper, fits_lower};

  // Clock the decoder only while it works
  sky130_fd_sc_hd__dlclkp_1 decode_gate (
    .CLK  (clk8),
    .GATE (start || steps != '0),
    .GCLK (decode_clk)
  );

  always_ff @(posedge decode_clk or negedge reset_b)
    if (!reset_b) begin
      steps <= '0;
      found <= 1'b0;
      first <= '0;
      last  <= '0;
      count <= '0;
    end else if (start) begin
      steps <= 4'(STEPS);
      found <= edges != '0;
      first <= {3'd0, slice_first};
      last  <= {3'd0, slice_last};
      count <= {3'd0, slice_count};
    end else begin
      steps <= steps - 4'd1;
      if (steps > 4'(LOAD_STEP)) begin
        found <= found || edges != '0;
        if (edges != '0 && !found)
          first <= {slice, slice_first};
        if (edges != '0)
          last <= {slice, slice_last};
        count <= count + {3'd0, slice_count};
      end
    end

  always_ff @(posedge decode_clk or negedge reset_b)
    if (!reset_b) begin
      few_edges <= 1'b1;
      divisor   <= '0;
      remainder <= '0;
      quotient  <= '0;
    end else if (steps == 4'(LOAD_STEP)) begin
      few_edges <= count < 6'd2;
      divisor   <= {gaps[4:0], 1'b0};
      remainder <= {4'd0, dividend[9:8]};
      quotient  <= dividend[7:0];
    end else if (steps < 4'(LOAD_STEP) && steps != '0) begin
      remainder <= remainder_next;
      quotient  <= quotient_next;
    end

  // Reject a word with one edge or none, or a period under four taps
  // No upper bound is needed: a lone tap at 0 is filtered, so two edges lie
  // at most 61 taps apart and the period stays within 244 quarter taps.
  assign ready    = (steps == '0);
  assign period   = quotient;
  assign cal_fail = few_edges || quotient < 8'(perdec_pkg::PERIOD_MIN);

endmodule

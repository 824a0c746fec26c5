// Loss-of-reference watchdog
`timescale 1ns/1ps

module watchdog (
  input  logic ring_clk,
  input  logic clk8,
  input  logic rst_b,
  output logic ref_lost
);

  // Ring cycles with no change before the flag, and changes that clear it
  // Eight changes are one whole turn of the Gray count, so every bit has
  // toggled both ways before the codes are released, and a burst of edges
  // from a reconnecting input shorter than about 60 reference cycles cannot
  // release them.
  localparam int TRIP = 12;
  localparam int RELEASE = 8;

  logic [2:0] count;
  logic [2:0] gray;
  logic [1:0] ring_reset;
  logic       ring_rst_b;
  logic [2:0] sync_first;
  logic [2:0] sync_second;
  logic [2:0] seen;
  logic       change;
  logic [3:0] quiet;
  logic [3:0] quiet_next;
  logic [2:0] changes;

  // Count clk8 in Gray code
  // The Gray value leaves a flop of its own, so the ring domain never samples
  // a decoder glitch and sees at most one bit in motion.
  always_ff @(posedge clk8 or negedge rst_b)
    if (!rst_b) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= count + 3'd1;
      gray  <= (count + 3'd1) ^ ((count + 3'd1) >> 1);
    end

  // Release the reset in the ring domain
  always_ff @(posedge ring_clk or negedge rst_b)
    if (!rst_b)
      ring_reset <= '0;
    else
      ring_reset <= {ring_reset[0], 1'b1};

  assign ring_rst_b = ring_reset[1];

  // Synchronise the count into the ring domain
  always_ff @(posedge ring_clk or negedge ring_rst_b)
    if (!ring_rst_b) begin
      sync_first  <= '0;
      sync_second <= '0;
      seen        <= '0;
    end else begin
      sync_first  <= gray;
      sync_second <= sync_first;
      seen        <= sync_second;
    end

  // Count ring cycles since the last change
  assign change     = (sync_second != seen);
  assign quiet_next = change ? 4'd0 :
                      (quiet == 4'(TRIP)) ? quiet : quiet + 4'd1;

  // Raise the flag, and clear it after enough changes at the normal rate
  // A change counts toward the release only if it comes before another trip,
  // so a reference too slow to keep the flag low cannot clear it either.
  always_ff @(posedge ring_clk or negedge ring_rst_b)
    if (!ring_rst_b) begin
      quiet    <= '0;
      ref_lost <= 1'b0;
      changes  <= '0;
    end else begin
      quiet <= quiet_next;
      if (quiet_next == 4'(TRIP)) begin
        ref_lost <= 1'b1;
        changes  <= '0;
      end else if (ref_lost && change) begin
        if (changes == 3'(RELEASE - 1)) begin
          ref_lost <= 1'b0;
          changes  <= '0;
        end else begin
          changes <= changes + 3'd1;
        end
      end
    end

endmodule

// Capture decoder testbench
`timescale 1ns/1ps

module capdec_tb;

  localparam logic [63:0] ODD_TAPS = 64'hAAAA_AAAA_AAAA_AAAA;

  logic [63:0] q;
  logic [5:0]  n_zero, n_mid, n_low, n_high;
  logic        fail_zero, fail_mid, fail_low, fail_high;
  logic [8:0]  hold_zero, hold_mid, hold_low, hold_high;

  int passed = 0;
  int failed = 0;

  capdec dut_zero (.q(q), .n(n_zero), .cal_fail(fail_zero), .hold(hold_zero));
  capdec #(.OFFSET(37))   dut_mid  (.q(q), .n(n_mid),  .cal_fail(fail_mid),  .hold(hold_mid));
  capdec #(.OFFSET(-100)) dut_low  (.q(q), .n(n_low),  .cal_fail(fail_low),  .hold(hold_low));
  capdec #(.OFFSET(400))  dut_high (.q(q), .n(n_high), .cal_fail(fail_high), .hold(hold_high));

  // Build the raw word of a band from tap first to tap last
  function automatic logic [63:0] band_word(input int first, input int last);
    logic [63:0] band;
    band = '0;
    for (int k = first; k <= last; k++)
      band[k] = 1'b1;
    return band ^ ODD_TAPS;
  endfunction

  function automatic int clamp(input int value);
    return (value < 8) ? 8 : (value > 503) ? 503 : value;
  endfunction

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL: %s", what);
    end
  endtask

  // Apply one word and compare every instance with the expected decode
  task automatic expect_word(input string name, input logic [63:0] word,
                             input int n, input bit fail);
    q = word;
    #1;
    $display("capdec: %-22s q = %016h  n = %0d  cal_fail = %0d  hold = %0d",
             name, q, n_zero, fail_zero, hold_zero);
    check(n_zero == 6'(n), $sformatf("%s: n %0d, expected %0d", name, n_zero, n));
    check(fail_zero == fail, $sformatf("%s: cal_fail %0d, expected %0d", name, fail_zero, fail));
    check(hold_zero == 9'(clamp(2 * n)),
          $sformatf("%s: hold %0d with offset 0", name, hold_zero));
    check(hold_mid == 9'(clamp(2 * n + 37)),
          $sformatf("%s: hold %0d with offset 37", name, hold_mid));
    check(hold_low == 9'(clamp(2 * n - 100)),
          $sformatf("%s: hold %0d with offset -100", name, hold_low));
    check(hold_high == 9'(clamp(2 * n + 400)),
          $sformatf("%s: hold %0d with offset 400", name, hold_high));
    check(n_mid == n_zero && fail_mid == fail_zero && n_low == n_zero && n_high == n_zero,
          $sformatf("%s: offset changed the edge or the flag", name));
  endtask

  initial begin
    // Decode good bands
    expect_word("clean band",           band_word(20, 37), 37, 1'b0);
    expect_word("band at 0",            band_word(0, 9),   9,  1'b0);
    expect_word("ragged trailing edge", band_word(24, 28) ^ band_word(22, 22) ^ ODD_TAPS, 28, 1'b0);
    expect_word("one-tap hole",         band_word(10, 20) ^ band_word(15, 15) ^ ODD_TAPS, 20, 1'b0);
    expect_word("edge at 61",           band_word(30, 61), 61, 1'b0);
    expect_word("edge at 40, even",     band_word(25, 40), 40, 1'b0);
    expect_word("edge at 41, odd",      band_word(25, 41), 41, 1'b0);

    // Reject overruns, empty words and broken bands
    expect_word("overrun at 62",        band_word(40, 62), 62, 1'b1);
    expect_word("overrun at 63",        band_word(40, 63), 63, 1'b1);
    expect_word("no band",              band_word(1, 0),   0,  1'b1);
    expect_word("broken band",          band_word(10, 20) ^ band_word(25, 30) ^ ODD_TAPS, 30, 1'b1);
    expect_word("two-tap hole",         band_word(10, 20) ^ band_word(15, 16) ^ ODD_TAPS, 20, 1'b1);
    expect_word("single tap at 0",      band_word(0, 0),   0,  1'b1);
    expect_word("single odd tap",       band_word(13, 13), 0,  1'b1);
    expect_word("wider than window",    band_word(0, 63),  63, 1'b1);

    // Check the polarity of the raw word
    expect_word("raw zeros",            64'h0, 62, 1'b1);
    expect_word("uninverted band",      64'h0000_0000_ffff_0000, 62, 1'b1);

    // Check the clamp at both ends of the line
    q = band_word(0, 5);
    #1;
    check(hold_low == 9'd8, $sformatf("low clamp: hold %0d", hold_low));
    q = band_word(50, 61);
    #1;
    check(hold_high == 9'd503, $sformatf("high clamp: hold %0d", hold_high));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "capdec testbench failed");
    $finish(0);
  end

endmodule

// Period decoder command line
`timescale 1ns/1ps

module perdec_cli;

  logic        clk8 = 1'b0;
  logic        reset_b = 1'b0;
  logic        start = 1'b0;
  logic [63:0] q = '0;
  logic        ready;
  logic [7:0]  period;
  logic        cal_fail;

  perdec decoder (
    .clk8     (clk8),
    .reset_b  (reset_b),
    .start    (start),
    .q        (q),
    .ready    (ready),
    .period   (period),
    .cal_fail (cal_fail)
  );

  always #5 clk8 = ~clk8;

  task automatic fail(input string message);
    $fdisplay(32'h8000_0002, "error: %s", message);
    $fatal(1);
  endtask

  function automatic int hex_digit(input byte symbol);
    if (symbol >= "0" && symbol <= "9")
      return symbol - "0";
    if (symbol >= "a" && symbol <= "f")
      return symbol - "a" + 10;
    if (symbol >= "A" && symbol <= "F")
      return symbol - "A" + 10;
    return -1;
  endfunction

  // Read a whole number of at most four digits, with an optional sign
  task automatic parse_number(input string name, input string text, output int value);
    int  first;
    bit  negative;
    negative = (text.len() > 0) && (text[0] == "-");
    first    = (text.len() > 0) && (text[0] == "-" || text[0] == "+");
    if (text.len() == first || text.len() - first > 4)
      fail($sformatf("+%s is not a whole number: '%s'", name, text));
    value = 0;
    for (int i = first; i < text.len(); i++) begin
      if (text[i] < "0" || text[i] > "9")
        fail($sformatf("+%s is not a whole number: '%s'", name, text));
      value = value * 10 + (text[i] - "0");
    end
    if (negative)
      value = -value;
  endtask

  initial begin
    string word_text, hold_text, insertion_text;
    int    digit, hold, insertion, preset, cycles;

    // Parse the capture word
    if (!$value$plusargs("word=%s", word_text))
      fail("missing +word=<16 hex digits>");
    if (word_text.len() != 16)
      fail($sformatf("+word needs 16 hex digits, got '%s'", word_text));
    for (int i = 0; i < 16; i++) begin
      digit = hex_digit(word_text[i]);
      if (digit < 0)
        fail($sformatf("+word is not hex: '%s'", word_text));
      q = {q[59:0], 4'(digit)};
    end

    // Parse the hold and the insertion in quarter taps
    if (!$value$plusargs("hold=%s", hold_text))
      fail("missing +hold=<mirror hold code>");
    parse_number("hold", hold_text, hold);
    if (hold < 0 || hold > 511)
      fail($sformatf("+hold is outside 0 to 511: %0d", hold));
    insertion = 70;
    if ($value$plusargs("insertion=%s", insertion_text))
      parse_number("insertion", insertion_text, insertion);

    // Release the reset, start the decoder and wait for its division
    repeat (2) @(negedge clk8);
    reset_b = 1'b1;
    @(negedge clk8);
    start = 1'b1;
    @(negedge clk8);
    start  = 1'b0;
    cycles = 1;
    while (!ready && cycles < 16) begin
      @(negedge clk8);
      cycles++;
    end
    if (!ready)
      fail("the decoder did not finish within 16 cycles");

    preset = cal_fail ? -1 : perdec_pkg::preset_code(hold, int'(period), insertion);
    $display("period = %0d", period);
    $display("cal_fail = %0d", cal_fail);
    if (preset < 0)
      $display("preset = fail");
    else
      $display("preset = %0d", preset);
    $finish(0);
  end

endmodule

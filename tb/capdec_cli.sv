// Capture decoder command line
`timescale 1ns/1ps

module capdec_cli;

  logic [63:0] q;
  logic [5:0]  n;
  logic        cal_fail;
  logic [8:0]  hold_unused;

  capdec decoder (.q(q), .n(n), .cal_fail(cal_fail), .hold(hold_unused));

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

  initial begin
    string word_text, offset_text;
    int    offset, digit, start;
    bit    negative;

    // Parse the capture word
    if (!$value$plusargs("word=%s", word_text))
      fail("missing +word=<16 hex digits>");
    if (word_text.len() != 16)
      fail($sformatf("+word needs 16 hex digits, got '%s'", word_text));
    q = '0;
    for (int i = 0; i < 16; i++) begin
      digit = hex_digit(word_text[i]);
      if (digit < 0)
        fail($sformatf("+word is not hex: '%s'", word_text));
      q = {q[59:0], 4'(digit)};
    end

    // Parse the offset in quarter taps
    offset = 0;
    if ($value$plusargs("offset=%s", offset_text)) begin
      negative = (offset_text.len() > 0) && (offset_text[0] == "-");
      start    = (offset_text.len() > 0) && (offset_text[0] == "-" || offset_text[0] == "+");
      if (offset_text.len() == start || offset_text.len() - start > 6)
        fail($sformatf("+offset is not an integer: '%s'", offset_text));
      for (int i = start; i < offset_text.len(); i++) begin
        if (offset_text[i] < "0" || offset_text[i] > "9")
          fail($sformatf("+offset is not an integer: '%s'", offset_text));
        offset = offset * 10 + (offset_text[i] - "0");
      end
      if (negative)
        offset = -offset;
    end

    #1;
    $display("n = %0d", n);
    $display("cal_fail = %0d", cal_fail);
    $display("hold = %0d", capdec_pkg::hold_code(n, offset));
    $finish(0);
  end

endmodule

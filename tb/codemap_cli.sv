// Code map command line
`timescale 1ns/1ps

module codemap_cli;

  logic [8:0]  code;
  logic        idle_up;
  logic [63:0] turn_a, turn_b;
  logic [7:0]  weight;
  logic [15:0] enable;

  codemap map (.code(code), .idle_up(idle_up), .turn_a(turn_a), .turn_b(turn_b), .weight(weight),
               .enable(enable));

  task automatic fail(input string message);
    $fdisplay(32'h8000_0002, "error: %s", message);
    $fatal(1);
  endtask

  // Parse an unsigned decimal plusarg up to a limit
  task automatic read_number(input string name, input int limit, output int value);
    string text;
    value = 0;
    if (!$value$plusargs({name, "=%s"}, text))
      fail($sformatf("missing +%s=<0..%0d>", name, limit));
    if (text.len() == 0 || text.len() > 3)
      fail($sformatf("+%s is not a number in 0..%0d: '%s'", name, limit, text));
    for (int i = 0; i < text.len(); i++) begin
      if (text[i] < "0" || text[i] > "9")
        fail($sformatf("+%s is not a number in 0..%0d: '%s'", name, limit, text));
      value = value * 10 + (text[i] - "0");
    end
    if (value > limit)
      fail($sformatf("+%s is not a number in 0..%0d: '%s'", name, limit, text));
  endtask

  initial begin
    int code_value, side;

    read_number("code", 511, code_value);
    read_number("idle_up", 1, side);
    code    = 9'(code_value);
    idle_up = side[0];

    #1;
    $display("turn_a = %016h", turn_a);
    $display("turn_b = %016h", turn_b);
    $display("weight = %02h", weight);
    $display("enable = %04h", enable);
    $finish(0);
  end

endmodule

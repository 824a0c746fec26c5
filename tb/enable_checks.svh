// Enable checks shared by the enable testbenches
// The including module declares passed, failed and cycle.

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL: cycle %0d: %s", cycle, what);
    end
  endtask

  // Groups that the turns need: every group up to four units past the further turn
  function automatic logic [15:0] groups_for(input logic [63:0] a, input logic [63:0] b);
    int front;
    front = -1;
    for (int unit = 0; unit < 64; unit++)
      if (a[unit] || b[unit])
        front = unit;
    groups_for = '0;
    for (int g = 0; g < 16; g++)
      if (front >= 0 && 4 * g <= front + 4)
        groups_for[g] = 1'b1;
  endfunction

// Analog path model for the logic testbenches
// Included inside a testbench module after tb/logic_dut.svh. The module
// declares clk_ref, clk8, ring_clk, early and q as variables, and defines the
// task line_watch, which is called at every reference edge.

  localparam logic [63:0] ODD_TAPS = 64'hAAAA_AAAA_AAAA_AAAA;

  // Divider and detector delays in taps of the same corner
  // The divider bench gives 200 ps from the reference edge to clk8 at typical
  // and the detector settles about 100 ps after the edge; both are gate
  // chains like the tap, so they follow it across corners.
  localparam real CLK8_DELAY_TAPS = 2.87;
  localparam real DETECTOR_TAPS = 1.44;

  // Reference edges kept for the edges still in flight through the loop
  localparam int HISTORY = 32;
  localparam int LINE_RESET = -2;

  // Analog parameters
  localparam int NAMES = 22;
  string names [NAMES] = '{"tap_ps", "predly_units", "coarse_even_ps", "coarse_odd_ps",
                           "fine_ps_1", "fine_ps_2", "fine_ps_3", "fine_ps_4",
                           "fine_ps_5", "fine_ps_6", "fine_ps_7", "fine_ps_8",
                           "mirror_quarter_ps", "insertion_ps", "driver_ps", "die2_turn_ps",
                           "pd_offset_ps", "pd_aperture_ps", "decision_cycles", "ring_mhz",
                           "line_jitter_ps", "pulse_width_ps"};
  real values [NAMES];
  bit  seen [NAMES];

  real tap_ps, coarse_even_ps, coarse_odd_ps, mirror_quarter_ps, insertion_ps;
  real driver_ps, die2_turn_ps, pd_offset_ps, pd_aperture_ps, ring_mhz, line_jitter_ps;
  real pulse_ps, clk8_delay_ps, detector_ps;
  real fine_ps [1:8];
  real fine_sum, step_limit;
  real unit_start [0:64];
  int  predly_units;

  // Case settings
  real period_ps = 1250.0;
  real channel_ps = 600.0;
  real ring_period_ps = 5600.0;
  real ring_phase_ps = 0.0;
  real insertion_shift_ps = 0.0;
  int  capture_fault = 0;
  int  period_fault = 0;
  // First leading edge of the period word, as the transistor words at tt and ss hold it
  real period_phase_taps = 1.0;
  bit  ref_running = 1'b0;

  task automatic fail_input(input string message);
    $fdisplay(32'h8000_0002, "error: %s", message);
    $fatal(1);
  endtask

  // Read the analog parameters
  function automatic bit is_space(input byte symbol);
    return symbol == 8'd32 || symbol == 8'd9 || symbol == 8'd10 || symbol == 8'd13;
  endfunction

  function automatic string trim(input string text);
    int first, last;
    first = 0;
    last  = text.len() - 1;
    while (first <= last && is_space(text[first]))
      first++;
    while (last >= first && is_space(text[last]))
      last--;
    if (first > last)
      return "";
    return text.substr(first, last);
  endfunction

  function automatic bit is_number(input string text);
    int  i;
    bit  digits;
    i = 0;
    digits = 1'b0;
    if (i < text.len() && (text[i] == "-" || text[i] == "+"))
      i++;
    while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
      i++;
      digits = 1'b1;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
        i++;
        digits = 1'b1;
      end
    end
    if (!digits)
      return 1'b0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "-" || text[i] == "+"))
        i++;
      digits = 1'b0;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
        i++;
        digits = 1'b1;
      end
      if (!digits)
        return 1'b0;
    end
    return (i == text.len());
  endfunction

  task automatic read_parameters(input string path);
    int    handle, equals, hash, line_number;
    string line, name, value;
    string given [$];
    handle = $fopen(path, "r");
    if (handle == 0)
      fail_input($sformatf("cannot open the analog parameters '%s'", path));
    line_number = 0;
    while ($fgets(line, handle) != 0) begin
      line_number++;
      hash = -1;
      for (int i = 0; i < line.len(); i++)
        if (hash < 0 && line[i] == "#")
          hash = i;
      if (hash == 0)
        line = "";
      else if (hash > 0)
        line = line.substr(0, hash - 1);
      line = trim(line);
      if (line.len() == 0)
        continue;
      equals = -1;
      for (int i = 0; i < line.len(); i++)
        if (equals < 0 && line[i] == "=")
          equals = i;
      if (equals <= 0 || equals == line.len() - 1)
        fail_input($sformatf("%s:%0d: not 'name = value': '%s'", path, line_number, line));
      name  = trim(line.substr(0, equals - 1));
      value = trim(line.substr(equals + 1, line.len() - 1));
      if (!is_number(value))
        fail_input($sformatf("%s:%0d: %s is not a number: '%s'", path, line_number, name, value));
      foreach (given[i])
        if (given[i] == name)
          fail_input($sformatf("%s:%0d: %s is given twice", path, line_number, name));
      given.push_back(name);
      for (int k = 0; k < NAMES; k++) begin
        if (names[k] == name) begin
          seen[k]   = 1'b1;
          values[k] = value.atoreal();
        end
      end
    end
    $fclose(handle);
    for (int k = 0; k < NAMES; k++)
      if (!seen[k])
        fail_input($sformatf("%s: %s is missing", path, names[k]));
  endtask

  function automatic real parameter_value(input string name);
    for (int k = 0; k < NAMES; k++)
      if (names[k] == name)
        return values[k];
    return 0.0;
  endfunction

  task automatic take_parameters();
    tap_ps            = parameter_value("tap_ps");
    predly_units      = int'(parameter_value("predly_units"));
    coarse_even_ps    = parameter_value("coarse_even_ps");
    coarse_odd_ps     = parameter_value("coarse_odd_ps");
    mirror_quarter_ps = parameter_value("mirror_quarter_ps");
    insertion_ps      = parameter_value("insertion_ps");
    driver_ps         = parameter_value("driver_ps");
    die2_turn_ps      = parameter_value("die2_turn_ps");
    pd_offset_ps      = parameter_value("pd_offset_ps");
    pd_aperture_ps    = parameter_value("pd_aperture_ps");
    ring_mhz          = parameter_value("ring_mhz");
    line_jitter_ps    = parameter_value("line_jitter_ps");
    pulse_ps          = parameter_value("pulse_width_ps");
    fine_sum = 0.0;
    for (int i = 1; i <= 8; i++) begin
      fine_ps[i] = parameter_value($sformatf("fine_ps_%0d", i));
      fine_sum   = fine_sum + fine_ps[i];
    end
    if (tap_ps <= 0.0 || coarse_even_ps <= 0.0 || coarse_odd_ps <= 0.0 || fine_sum <= 0.0 ||
        mirror_quarter_ps <= 0.0 || ring_mhz <= 0.0 || predly_units < 1 || pulse_ps <= 0.0)
      fail_input("a tap, step, pulse, unit count or ring frequency is not positive");
    clk8_delay_ps = CLK8_DELAY_TAPS * tap_ps;
    detector_ps   = DETECTOR_TAPS * tap_ps;

    // Tabulate where each unit starts
    unit_start[0] = 0.0;
    for (int j = 0; j < 64; j++)
      unit_start[j + 1] = unit_start[j] + ((j % 2 == 0) ? coarse_even_ps : coarse_odd_ps);

    // Bound one update by the largest fine step, scaled to the larger coarse step
    step_limit = 0.0;
    for (int i = 1; i <= 8; i++)
      if (fine_ps[i] > step_limit)
        step_limit = fine_ps[i];
    step_limit = step_limit * ((coarse_even_ps > coarse_odd_ps) ? coarse_even_ps : coarse_odd_ps) /
                 fine_sum * 1.001 + 0.01;
  endtask

  // Line model
  function automatic real fine_fraction(input int weight);
    real total;
    total = 0.0;
    for (int i = 1; i <= weight; i++)
      total = total + fine_ps[i];
    return total / fine_sum;
  endfunction

  // Decode turns and weight into a code, eight a unit, or -1 if illegal
  function automatic int decode_line(input logic [63:0] turn_a, input logic [63:0] turn_b,
                                     input logic [7:0] weight);
    int unit_a, unit_b, drivers_b;
    // Check each port apart: Icarus 13 gives a false x for a wide concatenation
    if ($isunknown(turn_a) || $isunknown(turn_b) || $isunknown(weight) ||
        $countones(turn_a) != 1 || $countones(turn_b) != 1)
      return -1;
    drivers_b = $countones(weight);
    if (weight != 8'((1 << drivers_b) - 1))
      return -1;
    unit_a = $clog2(turn_a);
    unit_b = $clog2(turn_b);
    if (unit_b == unit_a + 1)
      return 8 * unit_a + drivers_b;
    if (unit_a == unit_b + 1)
      return 8 * unit_b + 8 - drivers_b;
    return -1;
  endfunction

  function automatic real line_delay(input int code);
    int lower;
    lower = code / 8;
    return unit_start[lower] + fine_fraction(code % 8) * (unit_start[lower + 1] - unit_start[lower]);
  endfunction

  // Line delay at a fractional code
  function automatic real line_delay_between(input real code);
    int  lower;
    real part;
    lower = int'($floor(code));
    part  = code - lower;
    if (part == 0.0)
      return line_delay(lower);
    return line_delay(lower) + part * (line_delay(lower + 1) - line_delay(lower));
  endfunction

  // Nearest code to a line delay
  function automatic int code_for_delay(input real delay);
    int  best;
    real distance, nearest;
    best    = 0;
    nearest = 1.0e12;
    for (int code = 0; code < 504; code++) begin
      distance = line_delay(code) - delay;
      if (distance < 0.0)
        distance = -distance;
      if (distance < nearest) begin
        nearest = distance;
        best    = code;
      end
    end
    return best;
  endfunction

  function automatic int mirror_code();
    return decode_line(mirror_turn_a, mirror_turn_b, mirror_weight);
  endfunction

  function automatic int code_now();
    return decode_line(cdl_turn_a, cdl_turn_b, cdl_weight);
  endfunction

  // Loop delay from the reference pin to fb with the codes settled
  function automatic real loop_delay();
    return insertion_ps + insertion_shift_ps + line_delay(code_now()) +
           mirror_code() * mirror_quarter_ps;
  endfunction

  // fb against the nearest reference edge with the codes settled, fb late positive
  function automatic real phase_error();
    real delay;
    delay = loop_delay();
    return delay - period_ps * $floor(delay / period_ps + 0.5) + pd_offset_ps;
  endfunction

  // Place the lock at a line code, keeping the mirror as it is
  task automatic place_lock(input real code);
    real delay;
    delay = insertion_ps + line_delay_between(code) + mirror_code() * mirror_quarter_ps;
    insertion_shift_ps = period_ps * $ceil(delay / period_ps) - delay;
  endtask

  // Reference and ring clocks
  initial begin
    forever begin
      if (ref_running) begin
        clk_ref = 1'b1;
        #(period_ps / 2.0);
        clk_ref = 1'b0;
        #(period_ps / 2.0);
      end else begin
        #(100.0);
      end
    end
  end

  initial begin
    #(ring_phase_ps);
    forever begin
      ring_clk = 1'b1;
      #(ring_period_ps / 2.0);
      ring_clk = 1'b0;
      #(ring_period_ps / 2.0);
    end
  end

  // Line, mirror and detector at every reference edge
  // Each select bit reaches the line through its own unit's latch during the
  // reference cycle after the code changes, so the edge launched at edge k
  // runs through the codes seen at edge k-1. That edge reaches the detector
  // one loop delay later, several reference edges on, and the detector
  // compares it with the nearest reference edge.
  int      ref_count = 0;
  int      seed = 20261;
  realtime edge_time [HISTORY];
  real     launch_ps [HISTORY];
  int      line_seen [HISTORY];
  int      mirror_seen [HISTORY];
  int      valid_edges = 0;
  int      flight_edges = 0;

  task automatic clear_history();
    valid_edges  = 0;
    flight_edges = 0;
  endtask

  always @(posedge clk_ref) begin
    int      slot, previous, line_code, mirror_now, best_slot;
    bit      driven, decision;
    real     error, best, distance, noise;
    realtime now;

    ref_count++;
    if (ref_count % 4 == 0)
      clk8 <= #(clk8_delay_ps) ~clk8;

    // Record the codes the latches see and the edge launched now
    now        = $realtime;
    slot       = ref_count % HISTORY;
    previous   = (ref_count - 1) % HISTORY;
    line_code  = (rst_b && por_b) ? code_now() : LINE_RESET;
    mirror_now = mirror_code();
    driven     = txdrv_en && !txdrv_hold_low;
    line_watch((valid_edges > 0) ? line_seen[previous] : line_code, line_code, driven);
    edge_time[slot]   = now;
    line_seen[slot]   = line_code;
    mirror_seen[slot] = mirror_now;
    if (valid_edges > 0 && line_seen[previous] >= 0 && mirror_seen[previous] >= 0)
      launch_ps[slot] = insertion_ps + insertion_shift_ps + line_delay(line_seen[previous]) +
                        mirror_seen[previous] * mirror_quarter_ps;
    else
      launch_ps[slot] = -1.0;
    if (valid_edges < HISTORY)
      valid_edges++;

    // Find the fb edge nearest this reference edge
    // The search looks two edges either side of the last match, which
    // follows any change of the loop delay or the period within a few edges.
    best_slot = -1;
    best      = 1.0e12;
    for (int back = flight_edges - 2; back <= flight_edges + 2; back++) begin
      int index;
      if (back >= 0 && back < valid_edges) begin
        index = (ref_count - back) % HISTORY;
        if (launch_ps[index] >= 0.0) begin
          distance = edge_time[index] + launch_ps[index] - now;
          if ((distance < 0.0 ? -distance : distance) < (best < 0.0 ? -best : best)) begin
            best         = distance;
            best_slot    = index;
            flight_edges = back;
          end
        end
      end
    end

    // Decide early or late, at random inside the aperture
    noise = $dist_normal(seed, 0, 1000) / 1000.0 * line_jitter_ps;
    if (best_slot < 0) begin
      decision = 1'b0;
    end else begin
      error = best + pd_offset_ps + noise;
      if (error > -pd_aperture_ps / 2.0 && error < pd_aperture_ps / 2.0)
        decision = $urandom(seed) % 2;
      else
        decision = (error < 0.0);
    end
    early <= #(detector_ps) decision;
  end

  // Capture words
  int model_n = 0;
  int model_period = 0;

  function automatic logic [63:0] band(input int bottom, input int top);
    logic [63:0] raw;
    raw = '0;
    for (int k = 0; k < 64; k++)
      if (k >= bottom && k <= top)
        raw[k] = 1'b1;
    return raw;
  endfunction

  // Faults: 1 no return, 2 a ringing return in two runs, 3 no return but one stray tap,
  // 4 a held return, which clears every flop
  function automatic logic [63:0] round_trip_word();
    real         round_trip, edge_taps;
    int          top, bottom;
    logic [63:0] raw;
    round_trip = driver_ps + 2.0 * channel_ps + die2_turn_ps;
    edge_taps  = (round_trip - 2.0 * predly_units * tap_ps) / tap_ps;
    top        = int'($floor(edge_taps));
    bottom     = int'($floor(edge_taps - pulse_ps / tap_ps)) + 1;
    model_n    = top;
    raw        = band(bottom, top);
    if (capture_fault == 1)
      raw = '0;
    if (capture_fault == 2) begin
      raw = band(top - 6, top);
      raw[top - 2] = 1'b0;
      raw[top - 3] = 1'b0;
    end
    if (capture_fault == 3) begin
      raw = '0;
      raw[top] = 1'b1;
    end
    if (capture_fault == 4)
      return '0;
    return raw ^ ODD_TAPS;
  endfunction

  // Running reference in the capture: a band of ones for each high phase,
  // topped by its rising edge. A band that reaches tap 63 may go on past the
  // line and gives no edge.
  int period_edges = 0;
  bit model_period_fail = 1'b0;

  function automatic logic [63:0] period_word();
    real         taps, rise;
    int          top, bottom, first, last;
    logic [63:0] raw;
    taps   = period_ps / tap_ps;
    raw    = '0;
    first  = -1;
    last   = -1;
    period_edges = 0;
    for (int j = 0; period_phase_taps + (j - 0.5) * taps < 63.0; j++) begin
      rise   = period_phase_taps + j * taps;
      top    = int'($floor(rise));
      bottom = int'($floor(rise - taps / 2.0)) + 1;
      raw    = raw | band(bottom, top);

      // Leave a lone high tap two below the trailing edge
      // Unequal rise and fall delays of odd and even taps leave it ragged.
      if (bottom >= 2)
        raw[bottom - 2] = 1'b1;

      if (top <= 62 && top - (bottom < 0 ? 0 : bottom) >= 1) begin
        if (first < 0)
          first = top;
        last = top;
        period_edges++;
      end
    end

    // Round four times the mean spacing half up, in quarter taps
    if (period_edges >= 2)
      model_period = int'($floor(4.0 * (last - first) / (period_edges - 1) + 0.5));
    else
      model_period = 0;
    model_period_fail = period_edges < 2 || model_period < 16;

    // Faults: 1 the odd taps left uninverted, which the filter breaks into
    // bands two or three taps apart, 2 every flop low
    if (period_fault != 0) begin
      model_period      = 0;
      model_period_fail = 1'b1;
    end
    if (period_fault == 1)
      return raw;
    if (period_fault == 2)
      return '0;
    return raw ^ ODD_TAPS;
  endfunction

  // Channel whose round trip puts the leading edge at a given tap
  function automatic real channel_for_taps(input real taps);
    return ((taps + 2.0 * predly_units) * tap_ps - driver_ps - die2_turn_ps) / 2.0;
  endfunction

  int arms = 0;
  initial forever begin
    @(posedge pg_arm);
    arms++;
    #(10.0);
    if (mirror_mode && !mirror_start)
      q <= #(driver_ps + 2.0 * channel_ps + die2_turn_ps + 500.0) round_trip_word();
  end

  initial forever begin
    @(posedge mirror_start);
    #(10.0);
    if (mirror_mode && mirror_stop)
      q <= #(2.0 * period_ps) period_word();
  end

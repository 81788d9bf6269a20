// Self-checking bench of the trim logic around a behavioural oscillator

`timescale 1ns / 1ps

module coqlo_trim_tb;

  localparam real CLOCK_PERIOD = 62.5;
  localparam real TARGET = 640.0;
  localparam int  CODES = 64;
  localparam int  COLUMNS = 3;
  localparam int  REF_LOW = 0;
  localparam int  REF_MID = 1;
  localparam int  REF_HIGH = 2;
  localparam logic [5:0] MID_CODE = 6'd32;
  localparam int  WAIT_LIMIT_US = 2000;

  logic       clk_trim = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       ovr = 1'b0;
  logic [5:0] ovr_code = 6'd0;
  logic       clk_osc = 1'b0;
  logic [5:0] code;
  logic       done;
  logic [7:0] sel_c;
  logic [7:0] sel_f;

  int failures = 0;
  int checks = 0;

  coqlo_trim dut (
      .CLK_TRIM(clk_trim),
      .RST_N   (rst_n),
      .START   (start),
      .OVR     (ovr),
      .OVR_CODE(ovr_code),
      .CLK_OSC (clk_osc),
      .CODE    (code),
      .DONE    (done),
      .SEL_C   (sel_c),
      .SEL_F   (sel_f)
  );

  always #(CLOCK_PERIOD / 2) clk_trim = ~clk_trim;

  // Period table
  real period_ns[COLUMNS][CODES];

  // One line "code refm ref0 refp" for each code, periods in ps, from +table=FILE
  task automatic read_table();
    string path;
    int    file;
    int    line_code;
    real   refm, ref0, refp;

    if (!$value$plusargs("table=%s", path)) $fatal(1, "no +table=FILE given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open the period table %s", path);

    for (int c = 0; c < CODES; c++) begin
      if ($fscanf(file, "%d %f %f %f\n", line_code, refm, ref0, refp) != 4 || line_code != c)
        $fatal(1, "%s: line %0d is not 'code refm ref0 refp' for code %0d", path, c + 1, c);
      period_ns[REF_LOW][c]  = refm / 1000.0;
      period_ns[REF_MID][c]  = ref0 / 1000.0;
      period_ns[REF_HIGH][c] = refp / 1000.0;
    end
    if (!$feof(file) && $fgetc(file) != -1) $fatal(1, "%s holds more than %0d lines", path, CODES);
    $fclose(file);

    // A higher code must give a shorter period in every column.
    for (int column = 0; column < COLUMNS; column++)
      for (int c = 0; c < CODES; c++)
        if (period_ns[column][c] <= 0.0 || (c > 0 && period_ns[column][c] >= period_ns[column][c-1]))
          $fatal(1, "%s: column %0d is not a falling list of periods at code %0d", path, column, c);
  endtask

  // Behavioural oscillator
  int  column = REF_MID;
  real scale = 1.0;
  int  osc_code = MID_CODE;

  // The string follows the tap selects. While they are not one-hot the
  // oscillator keeps its last code, and the checks below report the selects.
  always @* if ($onehot(sel_c) && $onehot(sel_f)) osc_code = 8 * $clog2(sel_c) + $clog2(sel_f);

  // An odd start phase keeps the edges off the CLK_TRIM grid.
  initial begin
    #7.31;
    forever #(period_ns[column][osc_code] * scale / 2.0) clk_osc = ~clk_osc;
  end

  // Expected result
  function automatic real ideal_count(int c);
    return 4.0 * period_ns[column][c] * scale / CLOCK_PERIOD;
  endfunction

  function automatic real count_error(int c);
    real error = ideal_count(c) - TARGET;
    return error < 0.0 ? -error : error;
  endfunction

  function automatic int nearest_code();
    int best = 0;
    for (int c = 1; c < CODES; c++) if (count_error(c) < count_error(best)) best = c;
    return best;
  endfunction

  // Each count can land one clock either side of its ideal value, so a
  // neighbour whose ideal count is less than two clocks further from 640
  // than the nearest code is a correct result too.
  function automatic bit acceptable(int c);
    int best = nearest_code();
    return (c == best) || ((c == best - 1 || c == best + 1) && count_error(c) < count_error(best) + 2.0);
  endfunction

  // Checks
  task automatic fail(string name, string message);
    failures++;
    $display("FAIL %s: %s (at %0.3f us)", name, message, $realtime / 1000.0);
  endtask

  // Icarus gave $isunknown of this concatenation as 1 with every bit known,
  // so a reduction XOR looks for unknown bits instead.
  task automatic check_decoders(string name);
    checks++;
    if ((^{sel_c, sel_f, code}) === 1'bx || !$onehot(sel_c) || !$onehot(sel_f)
        || !sel_c[code[5:3]] || !sel_f[code[2:0]])
      fail(name, $sformatf("CODE %b decodes to SEL_C %b and SEL_F %b", code, sel_c, sel_f));
  endtask

  task automatic check_code(string name, logic [5:0] expected, logic expected_done);
    checks++;
    if (code !== expected) fail(name, $sformatf("CODE %0d, expected %0d", code, expected));
    checks++;
    if (done !== expected_done) fail(name, $sformatf("DONE %b, expected %b", done, expected_done));
    check_decoders(name);
  endtask

  task automatic pulse_start();
    start = 1'b1;
    #1000 start = 1'b0;
  endtask

  task automatic wait_done(string name);
    for (int waited = 0; waited < WAIT_LIMIT_US && done !== 1'b1; waited++) #1000;
    checks++;
    if (done !== 1'b1) fail(name, $sformatf("no DONE within %0d us", WAIT_LIMIT_US));
  endtask

  function automatic real scale_for(int reference, int c, real offset);
    return 10_000.0 / period_ns[reference][c] * (1.0 + offset);
  endfunction

  task automatic check_search(string name);
    int         best = nearest_code();
    logic [5:0] found = code;

    $display("%s: CODE %0d, nearest %0d, ideal count %0.2f", name, code, best, ideal_count(best));
    checks++;
    if ((^code) === 1'bx || !acceptable(code))
      fail(name, $sformatf("CODE %0d, nearest code %0d (ideal counts %0.2f at %0d, %0.2f at %0d)",
                           code, best, ideal_count(code), code, ideal_count(best), best));
    check_decoders(name);

    // the code holds after DONE
    #50_000;
    checks++;
    if (code !== found || done !== 1'b1) fail(name, $sformatf("CODE %0d and DONE %b after the search", code, done));
  endtask

  task automatic search(string name, int reference, real factor);
    column = reference;
    scale  = factor;
    pulse_start();
    #1000;
    checks++;
    if (done !== 1'b0) fail(name, "DONE stayed high after START");
    wait_done(name);
    check_search(name);
  endtask

  task automatic search_near(int reference, int c, real offset);
    search($sformatf("column %0d, code %0d, offset %0.4f", reference, c, offset), reference,
           scale_for(reference, c, offset));
  endtask

  // Scenarios
  int  inner_codes[8] = '{3, 11, 17, 26, 32, 40, 49, 58};
  real offsets[8] = '{0.0004, -0.0012, 0.0021, -0.0003, 0.0033, -0.0026, 0.0009, -0.0038};

  initial begin
    logic [5:0] held;

    read_table();

    #500 rst_n = 1'b1;
    #2000;
    check_code("after reset", MID_CODE, 1'b0);

    // range ends and just inside, every reference column
    for (int reference = 0; reference < COLUMNS; reference++) begin
      search_near(reference, 0, 0.0007);
      search_near(reference, 1, -0.0015);
      search_near(reference, 62, 0.0011);
      search_near(reference, 63, -0.0006);
    end

    // beyond the ends
    search("below code 0", REF_MID, scale_for(REF_MID, 0, -0.03));
    search("above code 63", REF_MID, scale_for(REF_MID, 63, 0.03));

    // one process factor for each inner code, at every reference column
    for (int index = 0; index < 8; index++)
      for (int reference = 0; reference < COLUMNS; reference++)
        search($sformatf("column %0d, factor for code %0d", reference, inner_codes[index]), reference,
               scale_for(REF_MID, inner_codes[index], offsets[index]));

    // near tie of two codes
    search_near(REF_MID, 21, 0.0044);

    // START again in mid-search, for a new process factor
    column = REF_MID;
    scale  = scale_for(REF_MID, 20, 0.001);
    pulse_start();
    #150_000;
    checks++;
    if (done !== 1'b0) fail("restart", "DONE high in mid-search");
    search("restart", REF_MID, scale_for(REF_MID, 45, -0.0017));

    // override above and below the searched code, then release
    held = code;
    ovr_code = held + 6'd9;
    #100 ovr = 1'b1;
    #100 check_code("override above", held + 6'd9, 1'b1);
    ovr_code = held - 6'd13;
    #100 check_code("override below", held - 6'd13, 1'b1);
    ovr_code = 6'd63;
    #100 check_code("override at 63", 6'd63, 1'b1);
    ovr_code = 6'd0;
    #100 check_code("override at 0", 6'd0, 1'b1);
    #100 ovr = 1'b0;
    #100 check_code("override released", held, 1'b1);

    // the override wins in mid-search too
    pulse_start();
    ovr_code = 6'd7;
    ovr = 1'b1;
    #30_000 check_code("override in a search", 6'd7, 1'b0);
    ovr = 1'b0;
    wait_done("search under override");

    // reset in mid-search, then a fresh search
    column = REF_HIGH;
    scale  = scale_for(REF_HIGH, 10, 0.002);
    pulse_start();
    #200_000 rst_n = 1'b0;
    #100 check_code("in reset", MID_CODE, 1'b0);
    #1000 rst_n = 1'b1;
    #100_000 check_code("after reset in mid-search", MID_CODE, 1'b0);
    search_near(REF_HIGH, 36, -0.0008);

    $display("checks %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

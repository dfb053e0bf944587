// Self-checking bench of the trim-search engine around the macro model
`timescale 1ns/1ps

module rw_logic_tb;

  localparam real PERIOD = 10.0;
  localparam real DRIVE = 1.0;
  localparam int SEARCH_CYCLES = 100;
  localparam int BENCH_CYCLES = 1000;

  reg clk = 1'b0;
  reg rst_n = 1'b1;
  reg start = 1'b0;
  reg re_in = 1'b0;

  wire re, busy, done, failed, rpass, engine_rpass;
  wire [2:0] trim, first_pass;
  wire re_pin;
  wire [2:0] trim_pin;
  wire [15:0] q;

  integer expect_first_pass, one_direction, drop_code, drop_read;
  integer expected_trim, expected_failed, expected_first;
  integer failures = 0;

  always #(PERIOD / 2) clk = ~clk;

  rw_trim engine (
    .clk(clk), .rst_n(rst_n), .start(start), .re_in(re_in), .rpass(engine_rpass),
    .re(re), .trim(trim), .busy(busy), .done(done), .failed(failed), .first_pass(first_pass)
  );

  // The engine's outputs reach the macro 1 ns after the clock edge, as its own inputs do, so both
  // sides of the macro's setup and hold window are met and no edge races the latches.
  assign #(DRIVE) re_pin = re;
  assign #(DRIVE) trim_pin = trim;

  rw_macro_model macro (
    .CLK(clk), .RE(re_pin), .RA(4'd0), .WE(1'b0), .WA(4'd0), .WD(16'd0), .TRIM(trim_pin),
    .Q(q), .RPASS(rpass)
  );

  // A read that the bench turns into a failure on its way to the engine, as a single slow replica
  // read would be, so that a code must pass all four reads and not just the last ones.
  reg drop = 1'b0;
  reg drop_pending = 1'b0;
  assign engine_rpass = rpass && !drop;

  task automatic fail(input string what);
    failures++;
    $display("FAIL %0.1f ns: %s", $realtime, what);
  endtask

  task automatic stop_bench;
    $display("failures = %0d", failures);
    $finish;
  endtask

  task automatic next_cycle(input int count = 1);
    repeat (count) @(posedge clk);
    #(DRIVE);
  endtask

  // what the macro latched at each rising edge
  reg macro_re = 1'b0;
  reg search_read = 1'b0;
  real last_fall = -1.0e9;
  integer reads_at [8];
  integer user_reads = 0;
  integer user_trim = 4;
  integer search_passes = 0, search_fails = 0;
  integer done_pulses = 0;

  always @(posedge clk) begin
    if (search_read) begin
      if (engine_rpass === 1'b1) search_passes++;
      else search_fails++;
    end

    if (re_pin !== 1'b0 && re_pin !== 1'b1) fail("RE at the macro is unknown; expected 0 or 1");
    if ((^trim_pin) === 1'bx) fail("TRIM at the macro is unknown; expected a code");
    macro_re = re_pin === 1'b1;

    // Busy as set at the previous edge says whose RE the macro has just latched.
    search_read = macro_re && busy === 1'b1;
    if (search_read && (^trim_pin) !== 1'bx) begin
      reads_at[trim_pin]++;
      if (trim_pin == drop_code && reads_at[trim_pin] == drop_read) drop_pending = 1'b1;
    end
    if (macro_re && busy !== 1'b1) begin
      user_reads++;
      if (trim_pin !== user_trim)
        fail($sformatf("user read at TRIM %0d; expected %0d", trim_pin, user_trim));
    end
  end

  // TRIM rule
  always @(trim_pin)
    if (macro_re)
      fail($sformatf("TRIM changed to %0d in a cycle whose latched RE is high; expected changes only with RE low",
                     trim_pin));

  // RPASS held through RE-low cycles
  always @(negedge clk) last_fall = $realtime;

  always @(rpass)
    if (!macro_re)
      fail($sformatf("RPASS changed to %b in a cycle with RE low; expected it held", rpass));
    else if ($realtime - last_fall > 1.0)
      fail($sformatf("RPASS changed %0.2f ns after the falling edge; expected within 1 ns",
                     $realtime - last_fall));

  // engine outputs, mid-cycle
  always @(negedge clk) begin
    drop = drop_pending;
    drop_pending = 1'b0;
    if ((^{re, busy, done, failed, trim, first_pass}) === 1'bx)
      fail($sformatf("unknown engine output: re %b busy %b done %b failed %b trim %b first_pass %b",
                     re, busy, done, failed, trim, first_pass));
    if (done === 1'b1) done_pulses++;
    if (busy === 1'b1 && failed !== 1'b0)
      fail("failed is set during a search; expected it cleared by start");
    if (busy === 1'b0 && re !== re_in)
      fail($sformatf("RE %b outside a search with re_in %b; expected the user's RE unregistered, in step with RA", re, re_in));
  end

  // user reads over a window, once re has followed re_in
  task automatic read_window(input string label, input int count);
    integer reads_before;
    re_in = 1'b1;
    next_cycle(2);
    reads_before = user_reads;
    next_cycle(count);
    if (user_reads - reads_before != count)
      fail($sformatf("%s: %0d macro reads in %0d cycles with re_in high; expected %0d",
                     label, user_reads - reads_before, count, count));
    re_in = 1'b0;
    next_cycle(3);
  endtask

  task automatic check_result(input string label);
    if (trim !== expected_trim[2:0])
      fail($sformatf("%s: trim %0d; expected %0d", label, trim, expected_trim));
    if (failed !== expected_failed[0])
      fail($sformatf("%s: failed %b; expected %0d", label, failed, expected_failed));
    if (first_pass !== expected_first[2:0])
      fail($sformatf("%s: first_pass %0d; expected %0d", label, first_pass, expected_first));
  endtask

  // One search from a start pulse, with two more starts while busy that must be ignored.
  task automatic search(input string label);
    integer cycles, pulses, last_code;

    for (int code = 0; code < 8; code++) reads_at[code] = 0;
    search_passes = 0;
    search_fails = 0;
    pulses = done_pulses;

    start = 1'b1;
    next_cycle();
    start = 1'b0;
    next_cycle(2);
    if (busy !== 1'b1) fail($sformatf("%s: busy %b two cycles after start; expected 1", label, busy));
    start = 1'b1;
    next_cycle();
    start = 1'b0;

    // This start meets the first decision, which is the end of a search that passes at code 0.
    next_cycle(2);
    start = 1'b1;
    next_cycle();
    start = 1'b0;

    cycles = 0;
    @(negedge clk);
    while (done !== 1'b1 && cycles < SEARCH_CYCLES) begin
      @(negedge clk);
      cycles++;
    end
    if (done !== 1'b1) begin
      fail($sformatf("%s: no done within %0d cycles", label, SEARCH_CYCLES));
      stop_bench();
    end
    check_result($sformatf("%s at done", label));

    @(negedge clk);
    if (done !== 1'b0) fail($sformatf("%s: done high for a second cycle; expected one", label));
    if (busy !== 1'b0) fail($sformatf("%s: busy %b after done; expected 0", label, busy));
    check_result($sformatf("%s after done", label));
    #(1.0);
    if (done_pulses - pulses != 1)
      fail($sformatf("%s: %0d done pulses; expected 1", label, done_pulses - pulses));

    // Every code up to the first pass gets four reads; the engine may or may not go on past it.
    last_code = expect_first_pass < 0 ? 7 : expect_first_pass;
    for (int code = 0; code < 8; code++)
      if ((code <= last_code) ? (reads_at[code] != 4) : (reads_at[code] != 0 && reads_at[code] != 4))
        fail($sformatf("%s: %0d replica reads at code %0d; expected 4%s", label, reads_at[code], code,
                       code <= last_code ? "" : " or 0"));

    if (one_direction && (search_passes == 0 || search_fails == 0))
      fail($sformatf("%s: RPASS %0d times high and %0d times low; expected both, one direction passing",
                     label, search_passes, search_fails));
  endtask

  initial begin
    if (!$value$plusargs("expect_first_pass=%d", expect_first_pass))
      $fatal(1, "rw_logic_tb: no +expect_first_pass=N");
    if (!$value$plusargs("one_direction=%d", one_direction))
      $fatal(1, "rw_logic_tb: no +one_direction=0|1");
    if (!$value$plusargs("drop_code=%d", drop_code) || !$value$plusargs("drop_read=%d", drop_read))
      $fatal(1, "rw_logic_tb: no +drop_code=C +drop_read=K (-1 for none)");
    if (expect_first_pass < -1 || expect_first_pass > 7)
      $fatal(1, "rw_logic_tb: +expect_first_pass=%0d is not -1 to 7", expect_first_pass);

    expected_trim = expect_first_pass >= 0 && expect_first_pass < 7 ? expect_first_pass + 1 : 7;
    expected_failed = expect_first_pass < 0 || expect_first_pass == 7;
    expected_first = expect_first_pass < 0 ? 0 : expect_first_pass;

    // reset, asserted after time 0 so that the engine sees its edge
    #(0.5);
    rst_n = 1'b0;
    #(0.5);
    if (trim !== 3'd4 || busy !== 1'b0 || done !== 1'b0 || failed !== 1'b0)
      fail($sformatf("before the first clock edge in reset: trim %0d busy %b done %b failed %b; expected 4 0 0 0",
                     trim, busy, done, failed));
    @(negedge clk);
    @(negedge clk);
    if (trim !== 3'd4 || busy !== 1'b0 || done !== 1'b0 || failed !== 1'b0 || re !== 1'b0)
      fail($sformatf("in reset: trim %0d busy %b done %b failed %b re %b; expected 4 0 0 0 0",
                     trim, busy, done, failed, re));
    next_cycle();
    rst_n = 1'b1;
    @(negedge clk);
    if (trim !== 3'd4 || busy !== 1'b0 || done !== 1'b0 || failed !== 1'b0)
      fail($sformatf("after reset: trim %0d busy %b done %b failed %b; expected 4 0 0 0",
                     trim, busy, done, failed));
    next_cycle();

    // Reads at the reset code leave RPASS set or clear, and it must hold through the idle cycles.
    read_window("reads at the reset code", 6);
    next_cycle(8);

    search("search with re_in low");
    user_trim = expected_trim;
    next_cycle(2);
    read_window("reads after the first search", 4);

    // second search started while the user reads
    re_in = 1'b1;
    next_cycle(2);
    search("search started with re_in high");
    next_cycle(2);
    begin
      integer reads_before;
      reads_before = user_reads;
      next_cycle(3);
      if (user_reads - reads_before != 3)
        fail($sformatf("after the second search: %0d macro reads in 3 cycles with re_in high; expected 3",
                       user_reads - reads_before));
    end
    re_in = 1'b0;
    next_cycle(3);

    if (done_pulses != 2) fail($sformatf("%0d done pulses in the run; expected 2", done_pulses));
    if (macro.trim_read_changes != 0)
      fail($sformatf("the model saw %0d TRIM changes in read cycles; expected 0", macro.trim_read_changes));
    stop_bench();
  end

  initial begin
    #(PERIOD * BENCH_CYCLES);
    fail($sformatf("bench still running after %0d cycles", BENCH_CYCLES));
    stop_bench();
  end

endmodule

// Reset test of the trim-search engine
`timescale 1ns/1ps

module rw_trim_reset;

  localparam real PERIOD = 10.0;
  localparam real DRIVE = 1.0;
  localparam int OUTPUT_BITS = 10;
  localparam int RESET_CYCLES = 4;
  localparam int IDLE_CYCLES = 6;
  localparam int SEARCH_CYCLES = 50;
  localparam int PHASES = 2;
  localparam int PLANNED = (PHASES * (RESET_CYCLES - 1 + IDLE_CYCLES + SEARCH_CYCLES) + 1) * OUTPUT_BITS;

  reg clk = 1'b0;
  reg rst_n = 1'b1;
  reg start = 1'b0;
  reg re_in = 1'b0;
  reg rpass = 1'b0;

  wire re, busy, done, failed;
  wire [2:0] trim, first_pass;

  integer checked = 0;
  integer unknown = 0;

  always #(PERIOD / 2) clk = ~clk;

  rw_trim engine (
    .clk(clk), .rst_n(rst_n), .start(start), .re_in(re_in), .rpass(rpass),
    .re(re), .trim(trim), .busy(busy), .done(done), .failed(failed), .first_pass(first_pass)
  );

  // Bits are tested one by one, because Icarus 13 reports $isunknown of a concatenation as 1.
  task automatic check_outputs(input string phase);
    reg [OUTPUT_BITS-1:0] bits;
    bits = {re, trim, busy, done, failed, first_pass};
    for (int i = 0; i < OUTPUT_BITS; i++) begin
      checked++;
      if (bits[i] !== 1'b0 && bits[i] !== 1'b1) unknown++;
    end
    if ((^bits) !== 1'b0 && (^bits) !== 1'b1)
      $display("%s, %0.1f ns: re %b trim %b busy %b done %b failed %b first_pass %b", phase, $realtime,
               re, trim, busy, done, failed, first_pass);
  endtask

  task automatic check_cycles(input string phase, input int count);
    repeat (count) begin
      @(negedge clk);
      check_outputs(phase);
    end
  endtask

  task automatic release_reset;
    @(posedge clk);
    #(DRIVE);
    rst_n = 1'b1;
  endtask

  initial begin
    // inputs driven, start held through reset, replica passing
    start = 1'b1;
    re_in = 1'b1;
    rpass = 1'b1;

    // The reset must act before any clock edge, so an engine whose reset waits for the clock fails here.
    #(DRIVE);
    rst_n = 1'b0;
    #(DRIVE);
    check_outputs("reset asserted, before the first clock edge");
    @(posedge clk);
    check_cycles("in reset, inputs driven", RESET_CYCLES - 1);
    release_reset();
    check_cycles("after reset, inputs driven", IDLE_CYCLES);
    start = 1'b0;
    check_cycles("search, replica passing", SEARCH_CYCLES);

    // RPASS unknown through reset and after it, then a search with every code failing
    #(DRIVE);
    rst_n = 1'b0;
    rpass = 1'bx;
    re_in = 1'b0;
    @(posedge clk);
    check_cycles("in reset, RPASS unknown", RESET_CYCLES - 1);
    release_reset();
    check_cycles("after reset, RPASS unknown", IDLE_CYCLES);
    #(DRIVE);
    rpass = 1'b0;
    start = 1'b1;
    @(posedge clk);
    #(DRIVE);
    start = 1'b0;
    check_cycles("search, replica failing", SEARCH_CYCLES);

    if (checked != PLANNED)
      $fatal(1, "rw_trim_reset: %0d output bits checked; expected %0d", checked, PLANNED);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

  initial begin
    #(PERIOD * 400);
    $fatal(1, "rw_trim_reset: still running after 400 cycles");
  end

endmodule

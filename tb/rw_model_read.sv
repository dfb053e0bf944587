// Model reads at a given trim code, then the model's own trim search
`timescale 1ns/1ps

module rw_model_read;

  localparam real DRIVE = 1.0;
  localparam int SEARCH_CYCLES = 100;

  // The clock period is the corner's (+period_ns, 10 ns at 100 MHz unless given); Q is sampled 0.5 ns
  // before the next rising edge.
  real period = 10.0;
  real sample;

  reg clk = 1'b0;
  initial begin
    if ($value$plusargs("period_ns=%f", period) && (period < 5.0 || period > 100.0))
      $fatal(1, "rw_model_read: +period_ns=%0f is outside 5 to 100 ns", period);
    sample = period - 0.5;
    forever #(period / 2) clk = ~clk;
  end

  task automatic next_cycle(input int count);
    repeat (count) @(posedge clk);
    #(DRIVE);
  endtask

  // reads at the given code
  reg re = 1'b0, we = 1'b0;
  reg [3:0] ra = 4'd0, wa = 4'd0;
  reg [15:0] wd = 16'd0;
  reg [2:0] trim_code = 3'd4;
  wire [15:0] q;
  wire rpass;

  rw_macro_model macro (
    .CLK(clk), .RE(re), .RA(ra), .WE(we), .WA(wa), .WD(wd), .TRIM(trim_code), .Q(q), .RPASS(rpass)
  );

  // search on a fresh model
  reg rst_n = 1'b1, start = 1'b0;
  wire search_re, busy, done, failed, search_rpass;
  wire [2:0] search_trim, first_pass;
  wire search_re_pin;
  wire [2:0] search_trim_pin;
  wire [15:0] search_q;

  rw_trim engine (
    .clk(clk), .rst_n(rst_n), .start(start), .re_in(1'b0), .rpass(search_rpass),
    .re(search_re), .trim(search_trim), .busy(busy), .done(done), .failed(failed),
    .first_pass(first_pass)
  );

  assign #(DRIVE) search_re_pin = search_re;
  assign #(DRIVE) search_trim_pin = search_trim;

  rw_macro_model search_macro (
    .CLK(clk), .RE(search_re_pin), .RA(4'd0), .WE(1'b0), .WA(4'd0), .WD(16'd0),
    .TRIM(search_trim_pin), .Q(search_q), .RPASS(search_rpass)
  );

  // Rows alternate 0xAAAA and 0x5555, and the first read of row 3 sets every column to the inverse
  // of row 0, so each later read moves all 16 columns, half rising and half falling.
  logic [15:0] data [4] = '{16'hAAAA, 16'h5555, 16'hAAAA, 16'h5555};
  int rows [5] = '{3, 0, 1, 2, 3};

  integer code, q_errors, cycles, model_code, model_first_pass;
  real clk_to_q;

  initial begin
    if (!$value$plusargs("code=%d", code))
      $fatal(1, "rw_model_read: no +code=N");
    if (code < 0 || code > 7)
      $fatal(1, "rw_model_read: +code=%0d is not 0 to 7", code);

    #(0.5);
    rst_n = 1'b0;

    // code set with RE low, then the writes
    next_cycle(1);
    trim_code = code;
    we = 1'b1;
    for (int row = 0; row < 4; row++) begin
      wa = row;
      wd = data[row];
      next_cycle(1);
    end
    we = 1'b0;

    // reads
    q_errors = 0;
    clk_to_q = 0.0;
    re = 1'b1;
    ra = rows[0];
    for (int k = 0; k < 5; k++) begin
      next_cycle(1);
      if (k < 4) ra = rows[k + 1];
      else re = 1'b0;
      #(sample - DRIVE);
      for (int i = 0; i < 16; i++)
        if (q[i] !== data[rows[k]][i]) q_errors++;
      $display("read %0d clk_to_q_ns = %0.4f margin_ns = %0.4f", k, macro.last_clk_to_q_ns, macro.last_margin_ns);
      if (k > 0 && macro.last_clk_to_q_ns > clk_to_q) clk_to_q = macro.last_clk_to_q_ns;
    end
    $display("clk_to_q_ns = %0.4f", clk_to_q);
    $display("q_errors = %0d", q_errors);

    // search
    next_cycle(1);
    rst_n = 1'b1;
    next_cycle(1);
    start = 1'b1;
    next_cycle(1);
    start = 1'b0;
    cycles = 0;
    while (done !== 1'b1 && cycles < SEARCH_CYCLES) begin
      @(negedge clk);
      cycles++;
    end
    if (done !== 1'b1)
      $fatal(1, "rw_model_read: the trim search gave no done within %0d cycles", SEARCH_CYCLES);
    if ((^{failed, search_trim, first_pass}) === 1'bx)
      $fatal(1, "rw_model_read: unknown search result: failed %b trim %b first_pass %b",
             failed, search_trim, first_pass);

    // A failed search with no pass at all reads first_pass 0, printed as -1.
    model_code = search_trim;
    model_first_pass = first_pass;
    if (failed) model_code = -1;
    if (failed && first_pass == 3'd0) model_first_pass = -1;
    $display("model_code = %0d", model_code);
    $display("model_first_pass = %0d", model_first_pass);
    $finish;
  end

endmodule

// Real-number model of the reuse-window macro: read timing, replica pass and energy, cycle by cycle
`timescale 1ns/1ps

module rw_macro_model (
  input CLK,
  input RE,
  input [3:0] RA,
  input WE,
  input [3:0] WA,
  input [15:0] WD,
  input [2:0] TRIM,
  output reg [15:0] Q,
  output reg RPASS
);

  localparam int PARAM_COUNT = 23;
  localparam real RPASS_DELAY = 0.2;

  // parameter file
  string names [PARAM_COUNT] = '{
    "t_clk_rwlen", "t_rwlen_rwl", "t_rwl_rd_rise", "t_rwl_rd_fall", "t_clk_arr_rise", "t_clk_arr_fall",
    "t_delay_0", "t_delay_1", "t_delay_2", "t_delay_3", "t_delay_4", "t_delay_5", "t_delay_6", "t_delay_7",
    "t_dly_stb", "t_capture", "t_stb_q", "t_clk_rdd_rise", "t_clk_rdd_fall",
    "e_idle", "e_read_fixed", "e_read_bit", "e_write"};
  real values [PARAM_COUNT];
  bit given [PARAM_COUNT];

  real t_clk_rwlen, t_rwlen_rwl, t_rwl_rd_rise, t_rwl_rd_fall, t_clk_arr_rise, t_clk_arr_fall;
  real t_delay [8];
  real t_dly_stb, t_capture, t_stb_q, t_clk_rdd_rise, t_clk_rdd_fall;
  real e_idle, e_read_fixed, e_read_bit, e_write;

  // figures for the benches
  real energy_pj = 0.0;
  real last_clk_to_q_ns = 0.0;
  real last_margin_ns = 0.0;
  integer trim_read_changes = 0;

  // state
  reg [15:0] memory [16];
  reg [15:0] rd = 16'bx;
  reg replica = 1'b0;
  reg replica_pass;
  reg reading = 1'b0;
  reg re_latch, we_latch;
  reg [3:0] ra_latch, wa_latch;
  reg [15:0] wd_latch;

  initial begin
    Q = 16'bx;
    RPASS = 1'bx;
  end

  function automatic real param(string name);
    for (int i = 0; i < PARAM_COUNT; i++)
      if (names[i] == name) return values[i];
    $fatal(1, "rw_macro_model: no parameter %s", name);
  endfunction

  task automatic load_params;
    string path, line, name, extra;
    integer file, count, cut, line_number;
    real value;
    bit known;

    if (!$value$plusargs("params=%s", path))
      $fatal(1, "rw_macro_model: no +params=PATH");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "rw_macro_model: cannot open %s", path);

    line_number = 0;
    while ($fgets(line, file) != 0) begin
      line_number++;
      cut = line.len();
      for (int i = line.len() - 1; i >= 0; i--)
        if (line[i] == "#") cut = i;
      line = line.substr(0, cut - 1);
      count = $sscanf(line, "%s %f %s", name, value, extra);
      if (count <= 0) continue;
      if (count != 2)
        $fatal(1, "rw_macro_model: %s line %0d is not 'name value': %s", path, line_number, line);

      known = 0;
      for (int i = 0; i < PARAM_COUNT; i++)
        if (names[i] == name) begin
          if (given[i])
            $fatal(1, "rw_macro_model: %s line %0d gives %s a second time", path, line_number, name);
          values[i] = value;
          given[i] = 1;
          known = 1;
        end
      if (!known)
        $fatal(1, "rw_macro_model: %s line %0d: unknown parameter %s", path, line_number, name);
    end
    $fclose(file);

    for (int i = 0; i < PARAM_COUNT; i++)
      if (!given[i])
        $fatal(1, "rw_macro_model: %s does not give %s", path, names[i]);

    t_clk_rwlen = param("t_clk_rwlen");
    t_rwlen_rwl = param("t_rwlen_rwl");
    t_rwl_rd_rise = param("t_rwl_rd_rise");
    t_rwl_rd_fall = param("t_rwl_rd_fall");
    t_clk_arr_rise = param("t_clk_arr_rise");
    t_clk_arr_fall = param("t_clk_arr_fall");
    for (int code = 0; code < 8; code++)
      t_delay[code] = param($sformatf("t_delay_%0d", code));
    t_dly_stb = param("t_dly_stb");
    t_capture = param("t_capture");
    t_stb_q = param("t_stb_q");
    t_clk_rdd_rise = param("t_clk_rdd_rise");
    t_clk_rdd_fall = param("t_clk_rdd_fall");
    e_idle = param("e_idle");
    e_read_fixed = param("e_read_fixed");
    e_read_bit = param("e_read_bit");
    e_write = param("e_write");
  endtask

  initial load_params();

  // input latches, open while CLK is low
  always @*
    if (!CLK) begin
      re_latch = RE;
      ra_latch = RA;
      we_latch = WE;
      wa_latch = WA;
      wd_latch = WD;
    end

  // one read, timed from its rising edge
  task automatic read_row;
    reg [15:0] word;
    reg [2:0] code;
    reg rising, q_bit;
    integer changed;
    real t_rwl, t_stb, t_rd, t_rd_latest, t_q, t_q_latest;

    // A same-row write fights the read on the column, so the row reads as unknown.
    word = (we_latch && wa_latch == ra_latch) ? 16'bx : memory[ra_latch];
    code = TRIM;
    replica = ~replica;
    rising = replica;

    t_rwl = t_clk_rwlen + t_rwlen_rwl;
    t_stb = (rising ? t_clk_arr_rise : t_clk_arr_fall) + t_delay[code] + t_dly_stb;

    changed = 0;
    t_rd_latest = 0.0;
    t_q_latest = 0.0;
    for (int i = 0; i < 16; i++) begin
      q_bit = word[i];
      t_q = t_stb + t_stb_q;

      if (word[i] !== rd[i] || (word[i] !== 1'b0 && word[i] !== 1'b1)) begin
        changed++;
        if (word[i] === 1'b1) t_rd = t_rwl + t_rwl_rd_rise;
        else if (word[i] === 1'b0) t_rd = t_rwl + t_rwl_rd_fall;
        else t_rd = t_rwl + (t_rwl_rd_rise > t_rwl_rd_fall ? t_rwl_rd_rise : t_rwl_rd_fall);
        if (changed == 1 || t_rd > t_rd_latest) t_rd_latest = t_rd;

        // The latch is open for the whole pulse, so a missed bit keeps the level RD had then.
        if (t_rd > t_stb + t_capture) q_bit = rd[i];
        else if (t_rd > t_stb) t_q = t_rd + t_stb_q;
        rd[i] = word[i];
      end

      if (q_bit !== Q[i]) begin
        Q[i] <= #(t_q) q_bit;
        if (t_q > t_q_latest) t_q_latest = t_q;
      end
    end

    last_clk_to_q_ns = t_q_latest;
    if (changed > 0) last_margin_ns = t_stb - t_rd_latest;
    // The replica latch takes its datum by the same rule as a data latch.
    replica_pass = (rising ? t_clk_rdd_rise : t_clk_rdd_fall) <= t_stb + t_capture;
    energy_pj += e_read_fixed + e_read_bit * changed;
  endtask

  // Without a known code there is no strobe time, so the whole read is unknown.
  task automatic unknown_read;
    rd = 16'bx;
    Q <= 16'bx;
    replica = ~replica;
    replica_pass = 1'bx;
    energy_pj += e_read_fixed + e_read_bit * 16;
  endtask

  always @(posedge CLK) begin
    energy_pj += e_idle;
    reading = re_latch === 1'b1;
    if (reading && (^TRIM) === 1'bx) unknown_read();
    else if (reading) read_row();
    if (we_latch === 1'b1) begin
      memory[wa_latch] = wd_latch;
      energy_pj += e_write;
    end
  end

  // pass flag, registered on the falling edge of a read
  always @(negedge CLK)
    if (reading) RPASS <= #(RPASS_DELAY) replica_pass;

  // TRIM reaches the delay line unlatched, so a change inside a read moves that read's strobe.
  always @(TRIM)
    if (reading) begin
      trim_read_changes++;
      $display("rw_macro_model: TRIM changed to %0d at %0.3f ns, in a read cycle", TRIM, $realtime);
    end

endmodule

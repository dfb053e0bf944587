// Trim-search engine of the reuse-window macro
//
// The engine finds the shortest strobe code at which the replica reads pass and runs the macro one
// code above it. A start pulse takes RE from the user, and each code from 0 upwards is set in an idle
// cycle and then gets four replica reads, whose RPASS is sampled at the rising edge that ends each
// read. The search stops at the first code whose four reads all pass, applies that code plus one in
// the next idle cycle and pulses done. A first pass at code 7, or none, sets failed and leaves TRIM at 7.

`timescale 1ns/1ps

module rw_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       re_in,
  input  logic       rpass,
  output logic       re,
  output logic [2:0] trim,
  output logic       busy,
  output logic       done,
  output logic       failed,
  output logic [2:0] first_pass
);

  localparam logic [2:0] UNTRIMMED = 3'd4;
  localparam logic [2:0] LAST_CODE = 3'd7;

  // During a search RE and TRIM are registered, so the macro latches at edge n+1 what the engine
  // decides at edge n, and the RPASS of the read latched at edge n+1 arrives at edge n+2. Outside a
  // search re_in passes straight to RE, so the user's RE stays in step with RA.
  typedef enum logic [2:0] {
    IDLE,    // RE is re_in
    ENTER,   // macro idle, TRIM to code 0
    WAIT,    // first read latched, no RPASS yet
    READ_2,  // RPASS of reads 1 to 3 here and in the next two states
    READ_3,
    READ_4,
    DECIDE   // RPASS of read 4, macro idle, TRIM may change
  } state_t;

  state_t state;
  logic [2:0] code;
  logic all_pass;
  logic code_passes;
  logic search_re;

  assign re = busy ? search_re : re_in;

  assign code_passes = all_pass && rpass;

  // Code under test during a search, 0 after one in which no code passed.
  assign first_pass = code;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      code <= 3'd0;
      all_pass <= 1'b0;
      search_re <= 1'b0;
      trim <= UNTRIMMED;
      busy <= 1'b0;
      done <= 1'b0;
      failed <= 1'b0;
    end else begin
      done <= 1'b0;

      case (state)
        IDLE: begin
          search_re <= 1'b0;
          if (start) begin
            state <= ENTER;
            code <= 3'd0;
            search_re <= 1'b0;
            busy <= 1'b1;
            failed <= 1'b0;
          end
        end

        ENTER: begin
          state <= WAIT;
          trim <= code;
          all_pass <= 1'b1;
          search_re <= 1'b1;
        end

        WAIT: begin
          state <= READ_2;
          search_re <= 1'b1;
        end

        READ_2: begin
          state <= READ_3;
          all_pass <= all_pass && rpass;
          search_re <= 1'b1;
        end

        READ_3: begin
          state <= READ_4;
          all_pass <= all_pass && rpass;
          search_re <= 1'b1;
        end

        READ_4: begin
          state <= DECIDE;
          all_pass <= all_pass && rpass;
          search_re <= 1'b0;
        end

        DECIDE: begin
          if (code_passes || code == LAST_CODE) begin
            // result
            state <= IDLE;
            trim <= code_passes && code != LAST_CODE ? code + 3'd1 : LAST_CODE;
            failed <= !code_passes || code == LAST_CODE;
            code <= code_passes ? code : 3'd0;
            search_re <= 1'b0;
            busy <= 1'b0;
            done <= 1'b1;
          end else begin
            // next code
            state <= WAIT;
            code <= code + 3'd1;
            trim <= code + 3'd1;
            all_pass <= 1'b1;
            search_re <= 1'b1;
          end
        end

        default: begin
          state <= IDLE;
          search_re <= 1'b0;
          busy <= 1'b0;
        end
      endcase
    end
  end

endmodule

// lecto_selftest: LECTO's self-test sequencer (architecture, "Logic"; specification, test mode).
//
// On START it raises PED (the 100 pA test pedestal on all channels) and waits SETTLE_CYCLES with
// flags ignored. Then each channel k = 0..7 in turn gets four windows of WINDOW_CYCLES, codes 0, 1, 2
// and 4: each window holds code 0 for REST_CYCLES and then the code for the rest of the window, so
// every code is a step from the pedestal and the window's end is a darker step. A flag seen while the
// code is applied is latched; pass[k] = no flag at code 0 and a flag at codes 1, 2 and 4.
//
// FLAG is asynchronous: its rising level sets a capture flop (so a pulse shorter than a clock period
// is still caught), which is cleared on the clock edge that applies the code and read through a
// two-flop synchroniser. The judgement of a window is taken two clock edges after the window's last
// edge, when the synchroniser has passed on every flag that rose inside the window; the capture flop
// is not cleared again before REST_CYCLES of the next window have passed, so nothing is lost.
//
// While idle, SCAN_EN high rotates the pass map by one bit on each rising clock edge; SCAN_OUT shows
// pass[0] first, then pass[1] ..., and after eight shifts the map is back in place.
//
// Code lines: C[3k+2:3k] = {C2, C1, C0} of channel k (C0 one 50 pA unit, C1 two, C2 four).
// At CLK = 100 kHz the defaults give the specification's 20 ms settle and 25 ms windows of 10 ms at
// code 0 and 15 ms at the code.
`timescale 1ns / 1ps
module lecto_selftest #(
    parameter int unsigned SETTLE_CYCLES = 2000,  // 20 ms at 100 kHz
    parameter int unsigned WINDOW_CYCLES = 2500,  // 25 ms a window
    parameter int unsigned REST_CYCLES   = 1000   // 10 ms at code 0 in each window
) (
    input  logic        CLK,
    input  logic        RST_N,     // asynchronous, active low
    input  logic        START,     // a rising edge starts a test (synchronised here)
    input  logic        FLAG,      // the column's event flag, active high, asynchronous
    input  logic        SCAN_EN,   // while idle: rotate the pass map out on SCAN_OUT
    output logic        PED,       // test pedestal, all channels
    output logic [23:0] C,         // code lines, three a channel
    output logic        BUSY,
    output logic        DONE,
    output logic        SCAN_OUT
);
  localparam int unsigned CHANNELS = 8;
  localparam int unsigned LAST_COUNT = (SETTLE_CYCLES > WINDOW_CYCLES) ? SETTLE_CYCLES : WINDOW_CYCLES;
  localparam int unsigned CW = $clog2(LAST_COUNT + 1);

  // Parameters that would break the window's order stop elaboration.
  if (REST_CYCLES < 3 || REST_CYCLES + 1 >= WINDOW_CYCLES || SETTLE_CYCLES < 1) begin : g_bad_params
    $error("lecto_selftest: need 3 <= REST_CYCLES < WINDOW_CYCLES - 1 and SETTLE_CYCLES >= 1");
  end

  typedef enum logic [1:0] {IDLE, SETTLE, RUN, TAIL} state_t;
  state_t state;

  logic [CW-1:0] cnt;        // cycles into the settle or the window
  logic [2:0]    ch;         // channel under test
  logic [1:0]    step;       // window of the channel: codes 0, 1, 2, 4
  logic [CHANNELS-1:0] pass;

  // START: two-flop synchroniser and rising-edge detect.
  logic start_s1, start_s2, start_s3;
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) {start_s1, start_s2, start_s3} <= '0;
    else        {start_s1, start_s2, start_s3} <= {START, start_s1, start_s2};
  wire start_rise = start_s2 & ~start_s3;

  // Code of window STEP: 0, 1, 2, 4 as {C2, C1, C0}.
  function automatic logic [2:0] code_of(input logic [1:0] s);
    return (s == 2'd0) ? 3'b000 : (s == 2'd1) ? 3'b001 : (s == 2'd2) ? 3'b010 : 3'b100;
  endfunction

  wire last_window = (ch == 3'(CHANNELS - 1)) && (step == 2'd3);
  wire window_end  = (state == RUN) && (cnt == CW'(WINDOW_CYCLES - 1));
  wire code_edge   = (state == RUN) && (cnt == CW'(REST_CYCLES - 1));  // the code rises on this edge

  // Capture flop: set by FLAG's level, cleared on the edge that applies a code, and held clear while
  // no test runs.
  logic cap, cap_clr, flag_s1, flag_s2;
  assign cap_clr = code_edge || (state == IDLE) || (state == SETTLE);
  always_ff @(posedge CLK or posedge FLAG)
    if (FLAG)         cap <= 1'b1;
    else if (cap_clr) cap <= 1'b0;
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) {flag_s1, flag_s2} <= '0;
    else        {flag_s1, flag_s2} <= {cap, flag_s1};

  // Judgement pipeline: the window that ended, judged two edges later.
  logic [1:0] judge_v;
  logic [2:0] judge_ch  [2];
  logic [1:0] judge_step[2];
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      judge_v <= '0;
      judge_ch[0] <= '0;   judge_ch[1] <= '0;
      judge_step[0] <= '0; judge_step[1] <= '0;
    end else begin
      judge_v       <= {judge_v[0], window_end};
      judge_ch[0]   <= ch;          judge_ch[1]   <= judge_ch[0];
      judge_step[0] <= step;        judge_step[1] <= judge_step[0];
    end

  // Sequencer.
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      state <= IDLE; cnt <= '0; ch <= '0; step <= '0;
      PED <= 1'b0; C <= '0; DONE <= 1'b0;
    end else begin
      case (state)
        IDLE: if (start_rise) begin
          state <= SETTLE; cnt <= '0; ch <= '0; step <= '0;
          PED <= 1'b1; C <= '0; DONE <= 1'b0;
        end
        SETTLE: if (cnt == CW'(SETTLE_CYCLES - 1)) begin
          state <= RUN; cnt <= '0;
        end else cnt <= cnt + 1'b1;
        RUN: begin
          if (code_edge) C[3*ch +: 3] <= code_of(step);
          if (window_end) begin
            C <= '0; cnt <= '0;
            if (last_window) state <= TAIL;
            else begin
              step <= step + 1'b1;
              if (step == 2'd3) ch <= ch + 1'b1;
            end
          end else cnt <= cnt + 1'b1;
        end
        TAIL: if (judge_v[1]) begin  // the last window's judgement is taken on this edge
          state <= IDLE; PED <= 1'b0; DONE <= 1'b1;
        end
      endcase
    end

  // Pass map: all ones at a start; a window judged wrong clears its channel's bit. While idle,
  // SCAN_EN rotates it.
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) pass <= '0;
    else if (state == IDLE && start_rise) pass <= '1;
    else if (judge_v[1]) begin
      if ((judge_step[1] == 2'd0) == flag_s2) pass[judge_ch[1]] <= 1'b0;
    end else if (state == IDLE && SCAN_EN) pass <= {pass[0], pass[CHANNELS-1:1]};

  assign BUSY = (state != IDLE);
  assign SCAN_OUT = pass[0];
endmodule

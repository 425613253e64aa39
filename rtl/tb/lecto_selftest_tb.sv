// lecto_selftest_tb: the self-test sequencer's RTL bench (Icarus, iverilog -g2012).
//
// A behavioural column drives FLAG: each channel answers the code lines as the brief of the bench
// asks (passes; misses code 1, 2 or 4; flags at code 0; flags late in a window's last cycles; flags
// with a pulse shorter than a clock period; flags during the settle; holds a flag across a window's
// end or across a code edge; flags in the rest part of each window; flags only after each window;
// never flags), and every flag is ORed onto the one FLAG line, as the column's wired-OR does. Each
// test gives the eight channels a set of behaviours, runs the whole sequence, and then reads the
// pass map through the scan-out (twice round, to see that it comes back in place).
//
// The bench keeps its own schedule, counted from START's rising edge (the sequencer synchronises
// START through two flops, so PED rises on the third clock edge after it), and compares on every
// falling clock edge: PED and BUSY high from that edge to the end, DONE from the end on, and each
// channel's code lines high exactly from REST_CYCLES to WINDOW_CYCLES of its own window, all other
// lines low. A wrong value counts once a signal and window (a wrong code line once a window), a
// wrong pass-map bit once a bit.
//
// Extra tests: FLAG stuck high from the start and from channel 5's first window; START pulsed again
// during a test (ignored); SCAN_EN toggled during a test (ignored); RST_N pulled low in the middle of
// a test (all outputs low at once, the pass map cleared).
//
// It prints one line for each failure and, last, "failures = N". The window lengths are the
// parameters SETTLE, WINDOW and REST (iverilog -P lecto_selftest_tb.WINDOW=...); their defaults are
// the specification's at 100 kHz, and DUT_DEFAULTS = 1 leaves the sequencer's own defaults in place,
// so that a run checks those against the specification.
`timescale 1ns / 1ps
module lecto_selftest_tb;
  parameter int SETTLE = 2000;
  parameter int WINDOW = 2500;
  parameter int REST   = 1000;
  parameter bit DUT_DEFAULTS = 1'b0;

  localparam real T = 10000.0;                // ns: CLK at 100 kHz
  localparam int  NCH = 8;
  localparam int  RUN_END = SETTLE + 4 * NCH * WINDOW;  // the edge that ends the last window
  localparam int  END = RUN_END + 2;                    // the edge that raises DONE
  localparam int  NMODES = 14;
  localparam int  MAX_PRINT = 60;             // failure lines printed; all are counted

  // Channel behaviours.
  localparam int M_PASS = 0,         // flags at codes 1, 2 and 4, not at code 0
                 M_MISS1 = 1,        // no flag at code 1
                 M_MISS2 = 2,        // no flag at code 2
                 M_MISS4 = 3,        // no flag at code 4
                 M_FLAG0 = 4,        // passes, and also flags in the code part of its code-0 window
                 M_LATE = 5,         // flags 1.5 cycles before each code window's end, for one cycle
                 M_LATEST = 6,       // flags 0.25 cycle before each code window's end, for 0.2 cycle
                 M_SHORT = 7,        // flags with a 0.3-cycle pulse between two clock edges
                 M_SETTLE = 8,       // passes, and flags during the settle, once across its end
                 M_ACROSS_END = 9,   // flags late at each code and holds it into the next rest part
                 M_ACROSS_CODE = 10, // a flag in its code-0 window's rest part held across the code edge
                 M_REST = 11,        // passes, and flags in the rest part of each of its windows
                 M_AFTER = 12,       // flags only just after each code window has ended
                 M_DEAD = 13;        // never flags

  logic        CLK = 1'b0, RST_N = 1'b0, START = 1'b0, SCAN_EN = 1'b0;
  logic        PED, BUSY, DONE, SCAN_OUT;
  logic [23:0] C;
  logic [NCH-1:0] fl_code = '0, fl_sched = '0;
  logic        stuck = 1'b0;
  wire         FLAG = stuck | (|fl_code) | (|fl_sched);

  // With DUT_DEFAULTS the sequencer keeps its own default window lengths, and the bench's
  // schedule (the specification's 20 ms settle and 25 ms windows of 10 ms at code 0) must match them.
  generate
    if (DUT_DEFAULTS) begin : g_default
      lecto_selftest dut (
          .CLK(CLK), .RST_N(RST_N), .START(START), .FLAG(FLAG), .SCAN_EN(SCAN_EN),
          .PED(PED), .C(C), .BUSY(BUSY), .DONE(DONE), .SCAN_OUT(SCAN_OUT)
      );
    end else begin : g_set
      lecto_selftest #(
          .SETTLE_CYCLES(SETTLE), .WINDOW_CYCLES(WINDOW), .REST_CYCLES(REST)
      ) dut (
          .CLK(CLK), .RST_N(RST_N), .START(START), .FLAG(FLAG), .SCAN_EN(SCAN_EN),
          .PED(PED), .C(C), .BUSY(BUSY), .DONE(DONE), .SCAN_OUT(SCAN_OUT)
      );
    end
  endgenerate

  always #(T / 2) CLK = ~CLK;

  // pe: rising edges so far. Read at a rising edge it is that edge's own index.
  int pe = 0;
  always @(posedge CLK) pe <= pe + 1;

  int mode [NCH];
  int ped_edge = 1 << 30;   // index of the edge that should raise PED
  bit active = 1'b0;        // a test's schedule is running (its flags may fire)
  bit checking = 1'b0;      // the falling-edge checker compares
  bit done_idle = 1'b0;     // DONE expected while idle

  int failures = 0, printed = 0;
  // Per-test buckets: each counts once.
  bit bad_ped, bad_busy, bad_done;
  bit bad_code [4 * NCH + 1];   // one a window, the last for wrong lines outside every window

  function automatic bit passes(input int m);
    return (m == M_PASS || m == M_LATE || m == M_LATEST || m == M_SHORT || m == M_SETTLE ||
            m == M_ACROSS_END || m == M_REST);
  endfunction

  function automatic logic [2:0] code_of(input int step);
    return (step == 0) ? 3'b000 : (step == 1) ? 3'b001 : (step == 2) ? 3'b010 : 3'b100;
  endfunction

  task automatic fail(input string what);
    failures++;
    if (printed < MAX_PRINT) $display("FAIL at %0t ps: %s", $time, what);
    else if (printed == MAX_PRINT) $display("FAIL (further failure lines not printed)");
    printed++;
  endtask

  // ---- The behavioural column ---------------------------------------------------------------
  genvar gk;
  generate
    for (gk = 0; gk < NCH; gk++) begin : g_ch
      wire code_on = |C[3*gk +: 3];
      logic [2:0] v;
      real d0, w0;
      // A flag answering the code that this channel's lines carry.
      always @(posedge code_on) begin
        v = C[3*gk +: 3];
        d0 = T * (0.37 + ((WINDOW - REST - 1) / 4));   // a normal answer: inside the code part
        w0 = T * (((WINDOW - REST) / 8 > 1) ? (WINDOW - REST) / 8 : 1);
        if (!(mode[gk] == M_DEAD || (mode[gk] == M_MISS1 && v == 3'b001) ||
              (mode[gk] == M_MISS2 && v == 3'b010) || (mode[gk] == M_MISS4 && v == 3'b100)))
          case (mode[gk])
            M_LATE:       begin #(T * (WINDOW - REST - 1.5)); fl_code[gk] = 1'b1;
                                #(T);                         fl_code[gk] = 1'b0; end
            M_LATEST:     begin #(T * (WINDOW - REST - 0.25)); fl_code[gk] = 1'b1;
                                #(T * 0.2);                    fl_code[gk] = 1'b0; end
            M_SHORT:      begin #(d0);      fl_code[gk] = 1'b1;
                                #(T * 0.3); fl_code[gk] = 1'b0; end
            M_ACROSS_END: begin #(T * (WINDOW - REST - 1.6)); fl_code[gk] = 1'b1;
                                #(T * (REST + 0.1));          fl_code[gk] = 1'b0; end
            M_AFTER:      begin #(T * (WINDOW - REST + 0.3)); fl_code[gk] = 1'b1;
                                #(T);                         fl_code[gk] = 1'b0; end
            default:      begin #(d0); fl_code[gk] = 1'b1;
                                #(w0); fl_code[gk] = 1'b0; end
          endcase
      end
      // Flags placed by the bench's own schedule: code-0 windows, rest parts and the settle.
      int e;
      always @(posedge CLK) if (active) begin
        e = pe - ped_edge;
        case (mode[gk])
          M_FLAG0:
            if (e == SETTLE + 4 * gk * WINDOW + REST + (WINDOW - REST) / 2) begin
              #(T * 0.3); fl_sched[gk] = 1'b1; #(T * 0.4); fl_sched[gk] = 1'b0;
            end
          M_ACROSS_CODE:
            if (e == SETTLE + 4 * gk * WINDOW + REST - 2) begin
              #(T * 0.5); fl_sched[gk] = 1'b1; #(T * 2.0); fl_sched[gk] = 1'b0;
            end
          M_REST:
            if (e >= SETTLE && e < RUN_END && (e - SETTLE) % WINDOW == 0 &&
                (e - SETTLE) / (4 * WINDOW) == gk) begin
              #(T * 0.2); fl_sched[gk] = 1'b1; #(T * (REST - 1)); fl_sched[gk] = 1'b0;
            end
          M_SETTLE:
            if (e == 0) begin
              #(T * 0.3); fl_sched[gk] = 1'b1; #(T * 0.4); fl_sched[gk] = 1'b0;
            end else if (SETTLE >= 8 && e == SETTLE / 2) begin
              #(T * 0.5); fl_sched[gk] = 1'b1; #(T); fl_sched[gk] = 1'b0;
            end else if (e == SETTLE - 2) begin
              #(T * 0.5); fl_sched[gk] = 1'b1; #(T * REST); fl_sched[gk] = 1'b0;
            end
          default: ;
        endcase
      end
    end
  endgenerate

  // ---- The checker: every falling edge ------------------------------------------------------
  always @(negedge CLK) if (checking) begin : check
    int e, w, pos;
    logic exp_ped, exp_done;
    logic [23:0] exp_c;
    e = (pe - 1) - ped_edge;   // cycles since the edge that should raise PED
    exp_c = '0;
    w = 4 * NCH;               // the bucket outside every window
    if (e >= 0 && e < END) begin
      exp_ped = 1'b1;
      exp_done = 1'b0;
      if (e >= SETTLE && e < RUN_END) begin
        w = (e - SETTLE) / WINDOW;
        pos = (e - SETTLE) % WINDOW;
        if (pos >= REST) exp_c[3 * (w / 4) +: 3] = code_of(w % 4);
      end
    end else begin
      exp_ped = 1'b0;
      exp_done = (e >= END) ? 1'b1 : done_idle;
    end
    if (PED !== exp_ped && !bad_ped) begin
      bad_ped = 1'b1;
      fail($sformatf("PED is %b, %b expected, %0d cycles after the start edge", PED, exp_ped, e));
    end
    if (BUSY !== exp_ped && !bad_busy) begin
      bad_busy = 1'b1;
      fail($sformatf("BUSY is %b, %b expected, %0d cycles after the start edge", BUSY, exp_ped, e));
    end
    if (DONE !== exp_done && !bad_done) begin
      bad_done = 1'b1;
      fail($sformatf("DONE is %b, %b expected, %0d cycles after the start edge", DONE, exp_done, e));
    end
    if (C !== exp_c && !bad_code[w]) begin
      bad_code[w] = 1'b1;
      fail($sformatf("C is %h, %h expected, %0d cycles after the start edge (window %0d)",
                     C, exp_c, e, w));
    end
  end

  // ---- Test procedures ----------------------------------------------------------------------
  task automatic clear_buckets();
    bad_ped = 1'b0; bad_busy = 1'b0; bad_done = 1'b0;
    foreach (bad_code[i]) bad_code[i] = 1'b0;
  endtask

  // Reads the pass map twice round the scan-out and compares it with EXP (bit k: channel k).
  task automatic scan_check(input logic [NCH-1:0] exp, input string name);
    logic [2*NCH-1:0] seen;
    @(negedge CLK);
    for (int i = 0; i < 2 * NCH; i++) begin
      seen[i] = SCAN_OUT;      // pass[i mod 8] is on SCAN_OUT now
      SCAN_EN = 1'b1;          // the next rising edge rotates the map by one
      @(negedge CLK);
    end
    SCAN_EN = 1'b0;
    repeat (3) @(negedge CLK);
    for (int k = 0; k < NCH; k++)
      if (seen[k] !== exp[k])
        fail($sformatf("%s: pass[%0d] scanned out as %b, %b expected", name, k, seen[k], exp[k]));
    if (seen[2*NCH-1:NCH] !== seen[NCH-1:0])
      fail($sformatf("%s: the second turn of the scan gave %b after %b", name,
                     seen[2*NCH-1:NCH], seen[NCH-1:0]));
    if (SCAN_OUT !== seen[0])
      fail($sformatf("%s: after 16 shifts SCAN_OUT is %b, not pass[0] again", name, SCAN_OUT));
  endtask

  // One whole test. stuck_ch: FLAG stuck high from that channel's first window to the end
  // (0: from before START; NCH: never). restart: START pulsed again mid-test. scan_noise: SCAN_EN
  // toggled during the test.
  task automatic run_test(input string name, input int stuck_ch, input bit restart,
                          input bit scan_noise);
    logic [NCH-1:0] exp;
    int rnd;
    rnd = 7;
    clear_buckets();
    for (int k = 0; k < NCH; k++) exp[k] = passes(mode[k]) && (k < stuck_ch);
    @(negedge CLK);
    if (stuck_ch == 0) stuck = 1'b1;
    #(T / 8);
    ped_edge = pe + 2;         // two flops after START, then the edge that starts the test
    active = 1'b1;
    checking = 1'b1;
    START = 1'b1;
    repeat (4) @(posedge CLK);
    #(T / 4) START = 1'b0;
    while (pe - ped_edge < END + 3) begin
      @(posedge CLK);
      if (stuck_ch > 0 && stuck_ch < NCH && pe - ped_edge == SETTLE + 4 * stuck_ch * WINDOW)
        #(T / 2) stuck = 1'b1;
      if (restart && pe - ped_edge == SETTLE + 5 * WINDOW + 3) begin
        #(T / 3) START = 1'b1;
        #(T * 4) START = 1'b0;
      end
      if (scan_noise) begin
        rnd = (rnd * 1103515245 + 12345) & 32'h7fffffff;   // fixed-seed sequence
        if (pe - ped_edge < END - 4) #(T / 8) SCAN_EN = rnd[16];
        else #(T / 8) SCAN_EN = 1'b0;
      end
    end
    stuck = 1'b0;
    active = 1'b0;
    done_idle = 1'b1;
    scan_check(exp, name);
    $display("test %s: modes %0d %0d %0d %0d %0d %0d %0d %0d, pass map expected %b (bit 7 first)",
             name, mode[0], mode[1], mode[2], mode[3], mode[4], mode[5], mode[6], mode[7], exp);
  endtask

  // RST_N pulled low in the middle of a test: every output falls at once and the map is cleared.
  task automatic reset_test();
    clear_buckets();
    for (int k = 0; k < NCH; k++) mode[k] = M_PASS;
    @(negedge CLK);
    #(T / 8);
    ped_edge = pe + 2;
    active = 1'b1;
    checking = 1'b1;
    START = 1'b1;
    repeat (4) @(posedge CLK);
    #(T / 4) START = 1'b0;
    while (pe - ped_edge < SETTLE + 9 * WINDOW + REST + 1) @(posedge CLK);
    checking = 1'b0;
    #(T * 0.3) RST_N = 1'b0;
    #(T / 100);                // well before the next clock edge (a netlist's gates take a few ns)
    if ({PED, BUSY, DONE, C} !== '0)
      fail($sformatf("reset: PED %b BUSY %b DONE %b C %h while RST_N is low", PED, BUSY, DONE, C));
    #(T * 3 - T / 100) RST_N = 1'b1;
    active = 1'b0;
    repeat (3) @(negedge CLK);
    if ({PED, BUSY, DONE, C} !== '0)
      fail($sformatf("reset: PED %b BUSY %b DONE %b C %h after RST_N", PED, BUSY, DONE, C));
    done_idle = 1'b0;
    ped_edge = 1 << 30;
    checking = 1'b1;
    scan_check('0, "reset");
    $display("test reset: pass map expected 00000000");
  endtask

  initial begin
    $display("lecto_selftest_tb: SETTLE %0d WINDOW %0d REST %0d cycles, CLK period %0.0f ns",
             SETTLE, WINDOW, REST, T);
    for (int k = 0; k < NCH; k++) mode[k] = M_PASS;
    repeat (3) @(negedge CLK);
    #(T / 5) RST_N = 1'b1;
    clear_buckets();
    checking = 1'b1;
    repeat (3) @(negedge CLK);
    // Every behaviour at every channel: test j gives channel k behaviour (k + j) mod NMODES.
    for (int j = 0; j < NMODES; j++) begin
      for (int k = 0; k < NCH; k++) mode[k] = (k + j) % NMODES;
      run_test($sformatf("rot%0d", j), NCH, 1'b0, 1'b0);
    end
    for (int k = 0; k < NCH; k++) mode[k] = M_PASS;
    run_test("stuck_from_start", 0, 1'b0, 1'b0);
    run_test("stuck_from_ch5", 5, 1'b0, 1'b0);
    run_test("all_pass", NCH, 1'b0, 1'b0);
    for (int k = 0; k < NCH; k++) mode[k] = (3 * k + 1) % NMODES;
    run_test("restart_and_scan_noise", NCH, 1'b1, 1'b1);
    reset_test();
    for (int k = 0; k < NCH; k++) mode[k] = (k + 5) % NMODES;
    run_test("after_reset", NCH, 1'b0, 1'b0);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule

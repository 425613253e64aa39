// lecto_selftest_cosim: the self-test sequencer as ngspice's d_cosim runs it (Icarus Verilog,
// simulation="ivlng"; architecture, "Logic"). Not synthesised: the product is lecto_selftest.
//
// d_cosim sees the top module's ports as bit vectors, and the ivlng plug-in hands a port's bits
// over most significant first. So the wrapper has one input vector and one output vector, each
// declared with an ascending range: bit i of IN is the d_cosim instance's input i, and bit i of OUT
// its output i, in the order the bench's deck lists its nodes.
//
//   IN[0]       FLAG      the column's event flag (bench: adc bridge at VDD/2 on the Schmitt's output)
//   IN[1]       RST_N     asynchronous reset, active low (bench: low for the first 0.1 ms)
//   IN[2]       START     a rising edge starts the test (bench: raised after the column's start-up)
//   IN[3]       SCAN_EN   while idle, rotates the pass map out on SCAN_OUT, one bit a clock
//   OUT[0]      PED       the 100 pA test pedestal, all channels
//   OUT[1+i]    C[i]      code line i, i = 0..23: C[3k], C[3k+1], C[3k+2] are C0, C1, C2 of channel k
//   OUT[25]     BUSY
//   OUT[26]     DONE
//   OUT[27]     SCAN_OUT  pass[0] first, then pass[1] after the first rising clock edge with SCAN_EN
//
// CLK is made here: 100 kHz, low for the first half period, so its rising edges fall at
// 5 us + n x 10 us of simulated time (the bench times SCAN_EN and its post script samples SCAN_OUT
// between those edges). Under d_cosim the Verilog runs only up to the analog simulator's accepted
// time, and only an output change cuts the analog time step, so the clock itself costs no time
// points. The sequencer keeps its default parameters (20 ms settle, 25 ms windows, 10 ms at code 0).
`timescale 1ns / 1ps
module lecto_selftest_cosim (
    input  logic [0:3]  IN,
    output logic [0:27] OUT
);
  localparam time HALF_PERIOD = 5000;  // ns: CLK = 100 kHz, the sequencer's nominal clock

  logic CLK;
  initial CLK = 1'b0;
  always #HALF_PERIOD CLK = ~CLK;

  logic        ped, busy, done, scan_out;
  logic [23:0] c;

  lecto_selftest u_seq (
      .CLK     (CLK),
      .RST_N   (IN[1]),
      .START   (IN[2]),
      .FLAG    (IN[0]),
      .SCAN_EN (IN[3]),
      .PED     (ped),
      .C       (c),
      .BUSY    (busy),
      .DONE    (done),
      .SCAN_OUT(scan_out)
  );

  // OUT[1+i] = C[i]: the code lines in ascending order, channel 0's C0 first.
  always_comb begin
    OUT[0] = ped;
    for (int i = 0; i < 24; i++) OUT[1+i] = c[i];
    OUT[25] = busy;
    OUT[26] = done;
    OUT[27] = scan_out;
  end
endmodule

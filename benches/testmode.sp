LECTO test-mode bench: the self-test sequencer under d_cosim with the column, in the dark
* The production test as the silicon runs it: rtl/lecto_selftest.sv, compiled by Icarus Verilog
* into $ROOT/build/cosim/lecto_selftest.vvp (`make cosim`; wrapper rtl/lecto_selftest_cosim.sv, one
* input and one output vector, CLK of 100 kHz made on the digital side), runs inside ngspice's
* d_cosim (simulation="ivlng") and drives the column of every bench (inc/column_dut.sp: both cores
* extracted under signoff, pull-up and Schmitt trigger) through dac bridges on PED and the 24 code
* lines; an adc bridge returns FLAG. No photocurrent (dark).
* Tester lines (PWL sources through the same adc bridge): RST_N low for the first 0.1 ms; START
* rises at 1 ms, after the column's start-up from its operating point (the inject bench's PED edge);
* the sequencer raises PED three clocks later, waits 20 ms with flags ignored, then gives each
* channel its four 25 ms windows, codes 0, 1, 2, 4 (10 ms at code 0, 15 ms at the code), and raises
* DONE at about 821.05 ms (each output reaches the column t_out later: below). SCAN_EN is high from
* 822 ms for 80 us, eight clock periods: with CLK rising at 5 us + n x 10 us, SCAN_OUT holds pass[k]
* around 822 ms + t_out + k x 10 us, and after the eight shifts the map is back in place (pass[0]
* again at 822.08 ms + t_out).
* Bridges: the code lines and PED switch rail to rail (0 and vdd) in 1 ns, the inject bench's
* edges: in silicon standard cells drive them, with sub-ns edges into a few fF, and the same edges
* keep the kicks at A and VBI those of the inject bench's rows a_kick and vbi_kick. FLAG is read at
* vdd/2, the post scripts' threshold.
* d_cosim's output delay t_out equals the largest time step, 50 us: every output reaches the column
* t_out after the Verilog changed it, the same shift for PED, the codes and the scan (the sequencer's
* windows are 25 ms; its flags come about 0.25 ms after a code edge). With a delay shorter than the
* step, d_cosim cuts back an analog step that has passed an output change; when the solver then cut
* that step once more, the analog time fell behind the Verilog's, which the ivlng plug-in reports as
* an error ("time reversal"): the first runs did so at DONE, 20 us after the last window's return
* edge, with the 1 ns default (Design failures, 'The test mode's first runs ended in a time reversal').
* No noise sources: this bench checks the sequencer and its scan path against the column at its
* nominal; the inject bench carries the seeded noise at A (design review R10) and the mismatch seeds.
* Time step at most t_out = 50 us, as the step benches: the comparator's band reaches 3 to 5.7 kHz
* (time constants of 28 to 53 us) and a flag pulse lasts about 1 ms, so no flag falls between time
* points; the Verilog runs up to each accepted analog time, and its clock costs no time points.
* benches/post/testmode.py reads testmode.dat and prints pass_map, pass_bit (channels 0 to 7) and
* done, from SCAN_OUT sampled between clock edges; a DONE that never rose or a scan that is not
* complete fails. It also prints, as comments, each window's peak of D and whether FLAG rose.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
* The scan's start, one clock period (the wrapper's CLK; tests/test_testmode.py holds them equal), and
* d_cosim's output delay, also the largest time step.
.param t_scan=822m t_bit=10u t_out=50u
.include inc/column_dut.sp
VDD vdd 0 {vdd}
* Dark: no photocurrent, only the bench photodiode's capacitance.
IPH0 a0 0 0
IPH1 a1 0 0
IPH2 a2 0 0
IPH3 a3 0 0
IPH4 a4 0 0
IPH5 a5 0 0
IPH6 a6 0 0
IPH7 a7 0 0
* The tester's lines.
VRST rst_n 0 PWL(0 0 0.1m 0 0.100001m {vdd})
VSTART start 0 PWL(0 0 1m 0 1.000001m {vdd} 2m {vdd} 2.000001m 0)
VSCAN scan_en 0 PWL(0 0 {t_scan} 0 {t_scan + 1n} {vdd} {t_scan + 8*t_bit} {vdd} {t_scan + 8*t_bit + 1n} 0)
* Into the sequencer: FLAG, RST_N, START, SCAN_EN (the wrapper's IN[0:3]), read at vdd/2.
AIN [flag rst_n start scan_en] [d_flag d_rst_n d_start d_scan_en] tm_adc
.model tm_adc adc_bridge(in_low={vdd/2} in_high={vdd/2})
* The sequencer (the wrapper's OUT[0:27]): PED, C[0..23] (C0, C1, C2 of channel 0, then channel 1 ...),
* BUSY, DONE, SCAN_OUT.
ASEQ [d_flag d_rst_n d_start d_scan_en]
+ [d_ped d_c0_0 d_c1_0 d_c2_0 d_c0_1 d_c1_1 d_c2_1 d_c0_2 d_c1_2 d_c2_2 d_c0_3 d_c1_3 d_c2_3
+ d_c0_4 d_c1_4 d_c2_4 d_c0_5 d_c1_5 d_c2_5 d_c0_6 d_c1_6 d_c2_6 d_c0_7 d_c1_7 d_c2_7
+ d_busy d_done d_scan_out] tm_seq
.model tm_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/lecto_selftest.vvp"] delay={t_out}
* Out to the column (and to BUSY, DONE, SCAN_OUT as voltages for wrdata).
AOUT [d_ped d_c0_0 d_c1_0 d_c2_0 d_c0_1 d_c1_1 d_c2_1 d_c0_2 d_c1_2 d_c2_2 d_c0_3 d_c1_3 d_c2_3
+ d_c0_4 d_c1_4 d_c2_4 d_c0_5 d_c1_5 d_c2_5 d_c0_6 d_c1_6 d_c2_6 d_c0_7 d_c1_7 d_c2_7
+ d_busy d_done d_scan_out]
+ [ped c0_0 c1_0 c2_0 c0_1 c1_1 c2_1 c0_2 c1_2 c2_2 c0_3 c1_3 c2_3
+ c0_4 c1_4 c2_4 c0_5 c1_5 c2_5 c0_6 c1_6 c2_6 c0_7 c1_7 c2_7
+ busy done scan_out] tm_dac
.model tm_dac dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
* KLU, as the other long column transients
.option klu gmin=1e-14 abstol=1e-14 reltol=1e-4
.csparam vdd_set={vdd}
.csparam t_scan_set={t_scan}
.csparam t_bit_set={t_bit}
.csparam t_out_set={t_out}
.control
set num_threads=1
echo "$&vdd_set $&t_scan_set $&t_bit_set $&t_out_set" > stim.txt
set wr_singlescale
set wr_vecnames
save flag scan_en ped busy done scan_out
+ c0_0 c1_0 c2_0 c0_1 c1_1 c2_1 c0_2 c1_2 c2_2 c0_3 c1_3 c2_3
+ c0_4 c1_4 c2_4 c0_5 c1_5 c2_5 c0_6 c1_6 c2_6 c0_7 c1_7 c2_7
+ xk0.xch0.xc.d xk0.xch1.xc.d xk0.xch2.xc.d xk0.xch3.xc.d xk1.xch0.xc.d xk1.xch1.xc.d xk1.xch2.xc.d xk1.xch3.xc.d
tran 20u 822.2m 0 $&t_out_set
wrdata testmode.dat flag scan_en ped busy done scan_out
+ c0_0 c1_0 c2_0 c0_1 c1_1 c2_1 c0_2 c1_2 c2_2 c0_3 c1_3 c2_3
+ c0_4 c1_4 c2_4 c0_5 c1_5 c2_5 c0_6 c1_6 c2_6 c0_7 c1_7 c2_7
+ xk0.xch0.xc.d xk0.xch1.xc.d xk0.xch2.xc.d xk0.xch3.xc.d xk1.xch0.xc.d xk1.xch1.xc.d xk1.xch2.xc.d xk1.xch3.xc.d
echo "testmode.dat written"
.endc
.end

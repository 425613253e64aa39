LECTO test mode, loopback: the sequencer under d_cosim with an ideal column (tests/test_testmode.py)
* The test-mode bench's digital side (benches/testmode.sp: the same bridges, tester lines, scan and
* wrdata columns) with the column replaced by a stand-in: channel k's "D" rises (0.25 to 0.75 V,
* 0.1 ms time constant) while any of its code lines is high, and FLAG is high while any D is above
* 0.5 V. Channel 3's C1 line is left out, so its code-2 window gives no flag: the scanned map must be
* 247 (every bit but bit 3), which checks the wrapper's port order, the scan's timing and the post
* script on real d_cosim output. The test writes the compiled wrapper's path in place of VVP_PATH.
.param vdd=1.8
.param t_scan=822m t_bit=10u t_out=50u
VRST rst_n 0 PWL(0 0 0.1m 0 0.100001m {vdd})
VSTART start 0 PWL(0 0 1m 0 1.000001m {vdd} 2m {vdd} 2.000001m 0)
VSCAN scan_en 0 PWL(0 0 {t_scan} 0 {t_scan + 1n} {vdd} {t_scan + 8*t_bit} {vdd} {t_scan + 8*t_bit + 1n} 0)
AIN [flag rst_n start scan_en] [d_flag d_rst_n d_start d_scan_en] tm_adc
.model tm_adc adc_bridge(in_low={vdd/2} in_high={vdd/2})
ASEQ [d_flag d_rst_n d_start d_scan_en]
+ [d_ped d_c0_0 d_c1_0 d_c2_0 d_c0_1 d_c1_1 d_c2_1 d_c0_2 d_c1_2 d_c2_2 d_c0_3 d_c1_3 d_c2_3
+ d_c0_4 d_c1_4 d_c2_4 d_c0_5 d_c1_5 d_c2_5 d_c0_6 d_c1_6 d_c2_6 d_c0_7 d_c1_7 d_c2_7
+ d_busy d_done d_scan_out] tm_seq
.model tm_seq d_cosim simulation="ivlng" sim_args=["VVP_PATH"] delay={t_out}
AOUT [d_ped d_c0_0 d_c1_0 d_c2_0 d_c0_1 d_c1_1 d_c2_1 d_c0_2 d_c1_2 d_c2_2 d_c0_3 d_c1_3 d_c2_3
+ d_c0_4 d_c1_4 d_c2_4 d_c0_5 d_c1_5 d_c2_5 d_c0_6 d_c1_6 d_c2_6 d_c0_7 d_c1_7 d_c2_7
+ d_busy d_done d_scan_out]
+ [ped c0_0 c1_0 c2_0 c0_1 c1_1 c2_1 c0_2 c1_2 c2_2 c0_3 c1_3 c2_3
+ c0_4 c1_4 c2_4 c0_5 c1_5 c2_5 c0_6 c1_6 c2_6 c0_7 c1_7 c2_7
+ busy done scan_out] tm_dac
.model tm_dac dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
* The stand-in column: one "D" a channel (named as the extraction's probes), FLAG from any of them.
.func hi(x) = (x > vdd/2 ? 1 : 0)
BD0 u0 0 V = 0.25 + 0.5*min(1, hi(v(c0_0)) + hi(v(c1_0)) + hi(v(c2_0)))
BD1 u1 0 V = 0.25 + 0.5*min(1, hi(v(c0_1)) + hi(v(c1_1)) + hi(v(c2_1)))
BD2 u2 0 V = 0.25 + 0.5*min(1, hi(v(c0_2)) + hi(v(c1_2)) + hi(v(c2_2)))
BD3 u3 0 V = 0.25 + 0.5*min(1, hi(v(c0_3)) + hi(v(c2_3)))
BD4 u4 0 V = 0.25 + 0.5*min(1, hi(v(c0_4)) + hi(v(c1_4)) + hi(v(c2_4)))
BD5 u5 0 V = 0.25 + 0.5*min(1, hi(v(c0_5)) + hi(v(c1_5)) + hi(v(c2_5)))
BD6 u6 0 V = 0.25 + 0.5*min(1, hi(v(c0_6)) + hi(v(c1_6)) + hi(v(c2_6)))
BD7 u7 0 V = 0.25 + 0.5*min(1, hi(v(c0_7)) + hi(v(c1_7)) + hi(v(c2_7)))
R0 u0 xk0_xch0_xc_d 1meg
R1 u1 xk0_xch1_xc_d 1meg
R2 u2 xk0_xch2_xc_d 1meg
R3 u3 xk0_xch3_xc_d 1meg
R4 u4 xk1_xch0_xc_d 1meg
R5 u5 xk1_xch1_xc_d 1meg
R6 u6 xk1_xch2_xc_d 1meg
R7 u7 xk1_xch3_xc_d 1meg
C0 xk0_xch0_xc_d 0 100p
C1 xk0_xch1_xc_d 0 100p
C2 xk0_xch2_xc_d 0 100p
C3 xk0_xch3_xc_d 0 100p
C4 xk1_xch0_xc_d 0 100p
C5 xk1_xch1_xc_d 0 100p
C6 xk1_xch2_xc_d 0 100p
C7 xk1_xch3_xc_d 0 100p
.func up(x) = (x > 0.5 ? 1 : 0)
BFLAG flag 0 V = vdd*min(1, up(v(xk0_xch0_xc_d)) + up(v(xk0_xch1_xc_d)) + up(v(xk0_xch2_xc_d))
+ + up(v(xk0_xch3_xc_d)) + up(v(xk1_xch0_xc_d)) + up(v(xk1_xch1_xc_d)) + up(v(xk1_xch2_xc_d)) + up(v(xk1_xch3_xc_d)))
.csparam vdd_set={vdd}
.csparam t_scan_set={t_scan}
.csparam t_bit_set={t_bit}
.csparam t_out_set={t_out}
.control
set num_threads=1
echo "$&vdd_set $&t_scan_set $&t_bit_set $&t_out_set" > stim.txt
set wr_singlescale
set wr_vecnames
tran 20u 822.2m 0 $&t_out_set
wrdata testmode.dat flag scan_en ped busy done scan_out
+ c0_0 c1_0 c2_0 c0_1 c1_1 c2_1 c0_2 c1_2 c2_2 c0_3 c1_3 c2_3
+ c0_4 c1_4 c2_4 c0_5 c1_5 c2_5 c0_6 c1_6 c2_6 c0_7 c1_7 c2_7
+ xk0_xch0_xc_d xk0_xch1_xc_d xk0_xch2_xc_d xk0_xch3_xc_d xk1_xch0_xc_d xk1_xch1_xc_d xk1_xch2_xc_d xk1_xch3_xc_d
.endc
.end

LECTO inject bench: the test-mode code waveform, one channel at a time, in the dark
* Row injector (inject.misses, 10 mismatch seeds at tt): no photocurrent (dark); PED rises on all
* channels at 1 ms and 20 ms pass with flags ignored. Then channel k (k = 0..7) gets four 25 ms
* windows starting at 21 ms + k x 100 ms, codes 0, 1, 2, 4: each window holds code 0 for 10 ms and
* the code for 15 ms, so every code is a step from the 100 pA pedestal. A flag seen in the last 15 ms
* of a window is latched; a miss is a window whose latch disagrees with the code (flag at code 0, or
* none at 1, 2, 4). benches/post/inject.py prints misses, each channel's rest level of D, which
* carries its rest offset against theta (the seed's fingerprint, design review R7), the kicks of
* VBI and node A at each code edge (R9), and in each channel's code-1 window the peak of V(D), the
* peak of the second inverter's output, the least LINE and the FLAG width (R2).
* Code line k, bit b rises at 21 ms + k x 100 ms + window x 25 ms + 10 ms (1 ns edges) for 15 ms.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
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
VPED ped 0 PWL(0 0 1m 0 1.000001m {vdd})
VC00 c0_0 0 PWL(0 0 56m 0 56.000001m {vdd} 71m {vdd} 71.000001m 0)
VC10 c1_0 0 PWL(0 0 81m 0 81.000001m {vdd} 96m {vdd} 96.000001m 0)
VC20 c2_0 0 PWL(0 0 106m 0 106.000001m {vdd} 121m {vdd} 121.000001m 0)
VC01 c0_1 0 PWL(0 0 156m 0 156.000001m {vdd} 171m {vdd} 171.000001m 0)
VC11 c1_1 0 PWL(0 0 181m 0 181.000001m {vdd} 196m {vdd} 196.000001m 0)
VC21 c2_1 0 PWL(0 0 206m 0 206.000001m {vdd} 221m {vdd} 221.000001m 0)
VC02 c0_2 0 PWL(0 0 256m 0 256.000001m {vdd} 271m {vdd} 271.000001m 0)
VC12 c1_2 0 PWL(0 0 281m 0 281.000001m {vdd} 296m {vdd} 296.000001m 0)
VC22 c2_2 0 PWL(0 0 306m 0 306.000001m {vdd} 321m {vdd} 321.000001m 0)
VC03 c0_3 0 PWL(0 0 356m 0 356.000001m {vdd} 371m {vdd} 371.000001m 0)
VC13 c1_3 0 PWL(0 0 381m 0 381.000001m {vdd} 396m {vdd} 396.000001m 0)
VC23 c2_3 0 PWL(0 0 406m 0 406.000001m {vdd} 421m {vdd} 421.000001m 0)
VC04 c0_4 0 PWL(0 0 456m 0 456.000001m {vdd} 471m {vdd} 471.000001m 0)
VC14 c1_4 0 PWL(0 0 481m 0 481.000001m {vdd} 496m {vdd} 496.000001m 0)
VC24 c2_4 0 PWL(0 0 506m 0 506.000001m {vdd} 521m {vdd} 521.000001m 0)
VC05 c0_5 0 PWL(0 0 556m 0 556.000001m {vdd} 571m {vdd} 571.000001m 0)
VC15 c1_5 0 PWL(0 0 581m 0 581.000001m {vdd} 596m {vdd} 596.000001m 0)
VC25 c2_5 0 PWL(0 0 606m 0 606.000001m {vdd} 621m {vdd} 621.000001m 0)
VC06 c0_6 0 PWL(0 0 656m 0 656.000001m {vdd} 671m {vdd} 671.000001m 0)
VC16 c1_6 0 PWL(0 0 681m 0 681.000001m {vdd} 696m {vdd} 696.000001m 0)
VC26 c2_6 0 PWL(0 0 706m 0 706.000001m {vdd} 721m {vdd} 721.000001m 0)
VC07 c0_7 0 PWL(0 0 756m 0 756.000001m {vdd} 771m {vdd} 771.000001m 0)
VC17 c1_7 0 PWL(0 0 781m 0 781.000001m {vdd} 796m {vdd} 796.000001m 0)
VC27 c2_7 0 PWL(0 0 806m 0 806.000001m {vdd} 821m {vdd} 821.000001m 0)
.option gmin=1e-14 abstol=1e-14 reltol=1e-4
.csparam vdd_set={vdd}
.control
set num_threads=1
echo "$&vdd_set" > stim.txt
set wr_singlescale
set wr_vecnames
save flag line a0 a1 a2 a3 a4 a5 a6 a7 xcol.xk0.vbi xcol.xk1.vbi
+ xcol.xk0.xch0.xc.d xcol.xk0.xch1.xc.d xcol.xk0.xch2.xc.d xcol.xk0.xch3.xc.d xcol.xk1.xch0.xc.d xcol.xk1.xch1.xc.d xcol.xk1.xch2.xc.d xcol.xk1.xch3.xc.d
+ xcol.xk0.xch0.xc.o2 xcol.xk0.xch1.xc.o2 xcol.xk0.xch2.xc.o2 xcol.xk0.xch3.xc.o2 xcol.xk1.xch0.xc.o2 xcol.xk1.xch1.xc.o2 xcol.xk1.xch2.xc.o2 xcol.xk1.xch3.xc.o2
tran 20u 822m 0 100u
wrdata inject.dat flag line a0 a1 a2 a3 a4 a5 a6 a7 xcol.xk0.vbi xcol.xk1.vbi
+ xcol.xk0.xch0.xc.d xcol.xk0.xch1.xc.d xcol.xk0.xch2.xc.d xcol.xk0.xch3.xc.d xcol.xk1.xch0.xc.d xcol.xk1.xch1.xc.d xcol.xk1.xch2.xc.d xcol.xk1.xch3.xc.d
+ xcol.xk0.xch0.xc.o2 xcol.xk0.xch1.xc.o2 xcol.xk0.xch2.xc.o2 xcol.xk0.xch3.xc.o2 xcol.xk1.xch0.xc.o2 xcol.xk1.xch1.xc.o2 xcol.xk1.xch2.xc.o2 xcol.xk1.xch3.xc.o2
echo "inject.dat written"
.endc
.end

LECTO seeds code-1 bench: the injector's code 1 on every channel at once, each channel by its own output
* Project row code1_seeds (design review R19, mismatch at the cold corners): the inject bench's
* code-1 window, on every channel at once. Dark (no photocurrent); PED rises on every channel at 1 ms
* and 20 ms pass with flags ignored; code 0 from 21 ms to 31 ms, then code 1 (every channel's C0 line
* high at once, 1 ns edges) from 31 ms to the end at 46 ms (15 ms). LINE and FLAG are shared, so each
* channel is judged by its own comparator (benches/post/seeds.py code1): a channel misses if its
* second inverter's output O2 is above VDD/2 at any sample from 21 to 31 ms (a flag at code 0), or if
* O2 does not rise above VDD/2 in the code-1 window with its own D above D_TRIP by then (O2 low for the
* 1 ms before code 1). It prints misses, the count of channels that missed, and each channel's peak
* of D in the code-1 window.
* Seeded noise at every node A, as in the inject bench (design review R10; constants and source in
* inc/noise_a.sp, scaling in inc/inject_body.sp): one unit source a channel from 15 ms, scaled to
* the one-sided density S = 2q I_on nz_kinj of the current I_on its injector steers to A.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
* the seeded noise's knot spacing is nz_step / nz_div (benches/inc/noise_a.sp)
.param nz_div=1
.include inc/column_dut.sp
.include inc/noise_a.sp
* sigma of a group of u units: sqrt(2q u 50 pA nz_kinj / (2 nz_t)) = u^0.5 nz_s1
.param nz_s1={sqrt(2*nz_q*50p*nz_kinj/(2*nz_t))}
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
* One unit seeded source a channel (inc/noise_a.sp), scaled to the units steered to A (2 PED + C0;
* C1 and C2 stay low). Each source draws its two hash constants from the run's seed; the second
* .param line holds each draw.
.param nz_ra0=aunif(15, 5) nz_rb0=aunif(500, 500)
.param nz_a0={nz_ra0} nz_b0={nz_rb0}
BVNZ0 nz0 0 V = nz_v((time - nz_td)/nz_t, nz_a0, nz_b0)
.param nz_ra1=aunif(15, 5) nz_rb1=aunif(500, 500)
.param nz_a1={nz_ra1} nz_b1={nz_rb1}
BVNZ1 nz1 0 V = nz_v((time - nz_td)/nz_t, nz_a1, nz_b1)
.param nz_ra2=aunif(15, 5) nz_rb2=aunif(500, 500)
.param nz_a2={nz_ra2} nz_b2={nz_rb2}
BVNZ2 nz2 0 V = nz_v((time - nz_td)/nz_t, nz_a2, nz_b2)
.param nz_ra3=aunif(15, 5) nz_rb3=aunif(500, 500)
.param nz_a3={nz_ra3} nz_b3={nz_rb3}
BVNZ3 nz3 0 V = nz_v((time - nz_td)/nz_t, nz_a3, nz_b3)
.param nz_ra4=aunif(15, 5) nz_rb4=aunif(500, 500)
.param nz_a4={nz_ra4} nz_b4={nz_rb4}
BVNZ4 nz4 0 V = nz_v((time - nz_td)/nz_t, nz_a4, nz_b4)
.param nz_ra5=aunif(15, 5) nz_rb5=aunif(500, 500)
.param nz_a5={nz_ra5} nz_b5={nz_rb5}
BVNZ5 nz5 0 V = nz_v((time - nz_td)/nz_t, nz_a5, nz_b5)
.param nz_ra6=aunif(15, 5) nz_rb6=aunif(500, 500)
.param nz_a6={nz_ra6} nz_b6={nz_rb6}
BVNZ6 nz6 0 V = nz_v((time - nz_td)/nz_t, nz_a6, nz_b6)
.param nz_ra7=aunif(15, 5) nz_rb7=aunif(500, 500)
.param nz_a7={nz_ra7} nz_b7={nz_rb7}
BVNZ7 nz7 0 V = nz_v((time - nz_td)/nz_t, nz_a7, nz_b7)
BNZ0 a0 0 I = nz_s1*v(nz0)*sqrt(1e-12 + (2*v(ped) + v(c0_0))/vdd)
BNZ1 a1 0 I = nz_s1*v(nz1)*sqrt(1e-12 + (2*v(ped) + v(c0_1))/vdd)
BNZ2 a2 0 I = nz_s1*v(nz2)*sqrt(1e-12 + (2*v(ped) + v(c0_2))/vdd)
BNZ3 a3 0 I = nz_s1*v(nz3)*sqrt(1e-12 + (2*v(ped) + v(c0_3))/vdd)
BNZ4 a4 0 I = nz_s1*v(nz4)*sqrt(1e-12 + (2*v(ped) + v(c0_4))/vdd)
BNZ5 a5 0 I = nz_s1*v(nz5)*sqrt(1e-12 + (2*v(ped) + v(c0_5))/vdd)
BNZ6 a6 0 I = nz_s1*v(nz6)*sqrt(1e-12 + (2*v(ped) + v(c0_6))/vdd)
BNZ7 a7 0 I = nz_s1*v(nz7)*sqrt(1e-12 + (2*v(ped) + v(c0_7))/vdd)
* PED from 1 ms; every channel's C0 line from 31 ms; C1 and C2 low.
VPED ped 0 PWL(0 0 1m 0 1.000001m {vdd})
VC00 c0_0 0 PWL(0 0 31m 0 31.000001m {vdd})
VC10 c1_0 0 0
VC20 c2_0 0 0
VC01 c0_1 0 PWL(0 0 31m 0 31.000001m {vdd})
VC11 c1_1 0 0
VC21 c2_1 0 0
VC02 c0_2 0 PWL(0 0 31m 0 31.000001m {vdd})
VC12 c1_2 0 0
VC22 c2_2 0 0
VC03 c0_3 0 PWL(0 0 31m 0 31.000001m {vdd})
VC13 c1_3 0 0
VC23 c2_3 0 0
VC04 c0_4 0 PWL(0 0 31m 0 31.000001m {vdd})
VC14 c1_4 0 0
VC24 c2_4 0 0
VC05 c0_5 0 PWL(0 0 31m 0 31.000001m {vdd})
VC15 c1_5 0 0
VC25 c2_5 0 0
VC06 c0_6 0 PWL(0 0 31m 0 31.000001m {vdd})
VC16 c1_6 0 0
VC26 c2_6 0 0
VC07 c0_7 0 PWL(0 0 31m 0 31.000001m {vdd})
VC17 c1_7 0 0
VC27 c2_7 0 0
* KLU: the sparse solver that factors this column about twice as fast as ngspice's default
.option klu gmin=1e-14 abstol=1e-14 reltol=1e-4
.csparam vdd_set={vdd}
.control
set num_threads=1
echo "$&vdd_set" > stim.txt
set wr_singlescale
set wr_vecnames
save line flag nz0
+ xk0.xch0.xc.d xk0.xch1.xc.d xk0.xch2.xc.d xk0.xch3.xc.d xk1.xch0.xc.d xk1.xch1.xc.d xk1.xch2.xc.d xk1.xch3.xc.d
+ xk0.xch0.xc.o2 xk0.xch1.xc.o2 xk0.xch2.xc.o2 xk0.xch3.xc.o2 xk1.xch0.xc.o2 xk1.xch1.xc.o2 xk1.xch2.xc.o2 xk1.xch3.xc.o2
* the time step at most nz_t / 2 (inc/noise_a.sp)
tran 20u 46m 0 $&nz_tmax
wrdata seeds_code1.dat line flag nz0
+ xk0.xch0.xc.d xk0.xch1.xc.d xk0.xch2.xc.d xk0.xch3.xc.d xk1.xch0.xc.d xk1.xch1.xc.d xk1.xch2.xc.d xk1.xch3.xc.d
+ xk0.xch0.xc.o2 xk0.xch1.xc.o2 xk0.xch2.xc.o2 xk0.xch3.xc.o2 xk1.xch0.xc.o2 xk1.xch1.xc.o2 xk1.xch2.xc.o2 xk1.xch3.xc.o2
echo "seeds_code1.dat and stim.txt written"
.endc
.end

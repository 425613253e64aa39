* Common body of the inject bench (benches/inject.sp) and its quarter-step check
* (benches/inject_quarter.sp); the deck that includes it sets vdd and nz_div.
.include column_dut.sp
.include noise_a.sp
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
* One unit seeded source a channel (inc/noise_a.sp: Gaussian knots nz_t apart, Catmull-Rom joins),
* scaled to the channel's injected current: the unit groups' noises are independent, with variances
* in proportion to their unit counts, so their sum is one Gaussian of variance u_on nz_s1^2, u_on the
* units steered to A (2 PED + C0 + 2 C1 + 4 C2, each line at 0 or VDD); where a group's current goes
* to VDD, so does its noise. One source a channel, not one a group: each source's expression costs
* about as much as several transistors at every Newton iteration, and 32 of them slowed the run by
* about a fifth. Each source draws its two hash constants from the run's seed; the second .param
* line holds each draw (a random .param is drawn anew at each use).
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
BNZ0 a0 0 I = nz_s1*v(nz0)*sqrt(1e-12 + (2*v(ped) + v(c0_0) + 2*v(c1_0) + 4*v(c2_0))/vdd)
BNZ1 a1 0 I = nz_s1*v(nz1)*sqrt(1e-12 + (2*v(ped) + v(c0_1) + 2*v(c1_1) + 4*v(c2_1))/vdd)
BNZ2 a2 0 I = nz_s1*v(nz2)*sqrt(1e-12 + (2*v(ped) + v(c0_2) + 2*v(c1_2) + 4*v(c2_2))/vdd)
BNZ3 a3 0 I = nz_s1*v(nz3)*sqrt(1e-12 + (2*v(ped) + v(c0_3) + 2*v(c1_3) + 4*v(c2_3))/vdd)
BNZ4 a4 0 I = nz_s1*v(nz4)*sqrt(1e-12 + (2*v(ped) + v(c0_4) + 2*v(c1_4) + 4*v(c2_4))/vdd)
BNZ5 a5 0 I = nz_s1*v(nz5)*sqrt(1e-12 + (2*v(ped) + v(c0_5) + 2*v(c1_5) + 4*v(c2_5))/vdd)
BNZ6 a6 0 I = nz_s1*v(nz6)*sqrt(1e-12 + (2*v(ped) + v(c0_6) + 2*v(c1_6) + 4*v(c2_6))/vdd)
BNZ7 a7 0 I = nz_s1*v(nz7)*sqrt(1e-12 + (2*v(ped) + v(c0_7) + 2*v(c1_7) + 4*v(c2_7))/vdd)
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
* KLU: the sparse solver that factors this column about twice as fast as ngspice's default
.option klu gmin=1e-14 abstol=1e-14 reltol=1e-4
.csparam vdd_set={vdd}
.control
set num_threads=1
echo "$&vdd_set" > stim.txt
set wr_singlescale
set wr_vecnames
save nz0 flag line a0 a1 a2 a3 a4 a5 a6 a7 xk0.vbi xk1.vbi
+ xk0.xch0.xc.d xk0.xch1.xc.d xk0.xch2.xc.d xk0.xch3.xc.d xk1.xch0.xc.d xk1.xch1.xc.d xk1.xch2.xc.d xk1.xch3.xc.d
+ xk0.xch0.xc.o2 xk0.xch1.xc.o2 xk0.xch2.xc.o2 xk0.xch3.xc.o2 xk1.xch0.xc.o2 xk1.xch1.xc.o2 xk1.xch2.xc.o2 xk1.xch3.xc.o2
tran 20u 822m 0 $&nz_tmax
wrdata inject.dat nz0 flag line a0 a1 a2 a3 a4 a5 a6 a7 xk0.vbi xk1.vbi
+ xk0.xch0.xc.d xk0.xch1.xc.d xk0.xch2.xc.d xk0.xch3.xc.d xk1.xch0.xc.d xk1.xch1.xc.d xk1.xch2.xc.d xk1.xch3.xc.d
+ xk0.xch0.xc.o2 xk0.xch1.xc.o2 xk0.xch2.xc.o2 xk0.xch3.xc.o2 xk1.xch0.xc.o2 xk1.xch1.xc.o2 xk1.xch2.xc.o2 xk1.xch3.xc.o2
echo "inject.dat written"
.endc

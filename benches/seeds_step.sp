LECTO seeds step bench: a 50 pA step on 100 pA in every channel at once, each channel by its own output
* Project row flag_50p_seeds (design review R19, mismatch at the cold corners): every channel sits at
* i0 = 100 pA until t_step = 25 ms, then steps by istep = 50 pA at once (1 us edge) and holds it to the
* end at 50 ms (25 ms). LINE and FLAG are shared, so each channel is judged by its own comparator:
* its flag time is from the step to its own second inverter's output O2 above VDD/2, counted only if
* O2 stayed under VDD/2 for the 1 ms before the step and the channel's own D rose above D_TRIP
* (benches/post/steps.py) by then; a channel whose O2 never rises prints the failing 1000 ms
* (benches/post/seeds.py step). It also prints each channel's peak of D after the step and the
* column's FLAG time (from the step to FLAG above VDD/2, the first channel's flag).
* Seeded noise at every node A (design review R10; constants and source in inc/noise_a.sp, as in the
* quiet bench): one unit source a channel from 15 ms, of one-sided density
* S = 2qI (1 + nz_k1 (I / 100 pA)^nz_x) at I = i0 + istep, the larger of the two levels.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param i0=100p istep=50p
* the seeded noise's knot spacing is nz_step / nz_div (benches/inc/noise_a.sp)
.param nz_div=1
.include inc/column_dut.sp
.include inc/noise_a.sp
.param nz_i={i0+istep}
.param nz_sig={sqrt(2*nz_q*nz_i*(1+nz_k1*pow(nz_i/100p,nz_x))/(2*nz_t))}
VDD vdd 0 {vdd}
.include inc/lines_idle.sp
* Photocurrents: i0 in every channel, all stepping by istep at 25 ms (1 us edge) and holding it.
IPH0 a0 0 PWL(0 {i0} 25m {i0} 25.001m {i0+istep})
IPH1 a1 0 PWL(0 {i0} 25m {i0} 25.001m {i0+istep})
IPH2 a2 0 PWL(0 {i0} 25m {i0} 25.001m {i0+istep})
IPH3 a3 0 PWL(0 {i0} 25m {i0} 25.001m {i0+istep})
IPH4 a4 0 PWL(0 {i0} 25m {i0} 25.001m {i0+istep})
IPH5 a5 0 PWL(0 {i0} 25m {i0} 25.001m {i0+istep})
IPH6 a6 0 PWL(0 {i0} 25m {i0} 25.001m {i0+istep})
IPH7 a7 0 PWL(0 {i0} 25m {i0} 25.001m {i0+istep})
* Noise: a unit seeded source a channel (inc/noise_a.sp), turned into nz_sig x v(nz_k) amperes from
* A_k. Each source draws its two hash constants from the run's seed; the second .param line holds each
* draw (a random .param is drawn anew at each use in an expression).
.param nz_ra0=aunif(15, 5) nz_rb0=aunif(500, 500)
.param nz_a0={nz_ra0} nz_b0={nz_rb0}
BVNZ0 nz0 0 V = nz_v((time - nz_td)/nz_t, nz_a0, nz_b0)
GNZ0 a0 0 nz0 0 {nz_sig}
.param nz_ra1=aunif(15, 5) nz_rb1=aunif(500, 500)
.param nz_a1={nz_ra1} nz_b1={nz_rb1}
BVNZ1 nz1 0 V = nz_v((time - nz_td)/nz_t, nz_a1, nz_b1)
GNZ1 a1 0 nz1 0 {nz_sig}
.param nz_ra2=aunif(15, 5) nz_rb2=aunif(500, 500)
.param nz_a2={nz_ra2} nz_b2={nz_rb2}
BVNZ2 nz2 0 V = nz_v((time - nz_td)/nz_t, nz_a2, nz_b2)
GNZ2 a2 0 nz2 0 {nz_sig}
.param nz_ra3=aunif(15, 5) nz_rb3=aunif(500, 500)
.param nz_a3={nz_ra3} nz_b3={nz_rb3}
BVNZ3 nz3 0 V = nz_v((time - nz_td)/nz_t, nz_a3, nz_b3)
GNZ3 a3 0 nz3 0 {nz_sig}
.param nz_ra4=aunif(15, 5) nz_rb4=aunif(500, 500)
.param nz_a4={nz_ra4} nz_b4={nz_rb4}
BVNZ4 nz4 0 V = nz_v((time - nz_td)/nz_t, nz_a4, nz_b4)
GNZ4 a4 0 nz4 0 {nz_sig}
.param nz_ra5=aunif(15, 5) nz_rb5=aunif(500, 500)
.param nz_a5={nz_ra5} nz_b5={nz_rb5}
BVNZ5 nz5 0 V = nz_v((time - nz_td)/nz_t, nz_a5, nz_b5)
GNZ5 a5 0 nz5 0 {nz_sig}
.param nz_ra6=aunif(15, 5) nz_rb6=aunif(500, 500)
.param nz_a6={nz_ra6} nz_b6={nz_rb6}
BVNZ6 nz6 0 V = nz_v((time - nz_td)/nz_t, nz_a6, nz_b6)
GNZ6 a6 0 nz6 0 {nz_sig}
.param nz_ra7=aunif(15, 5) nz_rb7=aunif(500, 500)
.param nz_a7={nz_ra7} nz_b7={nz_rb7}
BVNZ7 nz7 0 V = nz_v((time - nz_td)/nz_t, nz_a7, nz_b7)
GNZ7 a7 0 nz7 0 {nz_sig}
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
tran 20u 50m 0 $&nz_tmax
wrdata seeds_step.dat line flag nz0
+ xk0.xch0.xc.d xk0.xch1.xc.d xk0.xch2.xc.d xk0.xch3.xc.d xk1.xch0.xc.d xk1.xch1.xc.d xk1.xch2.xc.d xk1.xch3.xc.d
+ xk0.xch0.xc.o2 xk0.xch1.xc.o2 xk0.xch2.xc.o2 xk0.xch3.xc.o2 xk1.xch0.xc.o2 xk1.xch1.xc.o2 xk1.xch2.xc.o2 xk1.xch3.xc.o2
echo "seeds_step.dat and stim.txt written"
.endc
.end

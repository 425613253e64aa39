* Common body of the quiet bench (benches/quiet.sp) and its quarter-step check
* (benches/quiet_quarter.sp); the deck that includes it sets vdd and nz_div.
* ilev: the photocurrent at t = 0; ramp: 1 for a ramp of ilev a second, 0 for a static level.
.param ilev=100p ramp=0
.include column_dut.sp
.include noise_a.sp
.param nz_i={ilev*(1+0.07*ramp)}
.param nz_sig={sqrt(2*nz_q*nz_i*(1+nz_k1*pow(nz_i/100p,nz_x))/(2*nz_t))}
VDD vdd 0 {vdd}
.include lines_idle.sp
IPH0 a0 0 PWL(0 {ilev} 70m {ilev*(1+0.07*ramp)})
IPH1 a1 0 PWL(0 {ilev} 70m {ilev*(1+0.07*ramp)})
IPH2 a2 0 PWL(0 {ilev} 70m {ilev*(1+0.07*ramp)})
IPH3 a3 0 PWL(0 {ilev} 70m {ilev*(1+0.07*ramp)})
IPH4 a4 0 PWL(0 {ilev} 70m {ilev*(1+0.07*ramp)})
IPH5 a5 0 PWL(0 {ilev} 70m {ilev*(1+0.07*ramp)})
IPH6 a6 0 PWL(0 {ilev} 70m {ilev*(1+0.07*ramp)})
IPH7 a7 0 PWL(0 {ilev} 70m {ilev*(1+0.07*ramp)})
* Noise: a unit seeded source (inc/noise_a.sp: Gaussian knots nz_t apart, Catmull-Rom joins) as a
* voltage, turned into sigma x v(nz_k) amperes from A_k. Each source draws its two hash constants
* from the run's seed; the second .param line holds each draw (a random .param is drawn anew at each
* use in an expression).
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
save line flag a0 xk0.xch0.xc.d nz0
tran 20u 70m 0 $&nz_tmax
wrdata quiet1.dat line flag a0 xk0.xch0.xc.d nz0
alterparam ilev=1n
reset
tran 20u 70m 0 $&nz_tmax
wrdata quiet2.dat line flag a0 xk0.xch0.xc.d nz0
alterparam ilev=10n
reset
tran 20u 70m 0 $&nz_tmax
wrdata quiet3.dat line flag a0 xk0.xch0.xc.d nz0
alterparam ilev=100p
alterparam ramp=1
reset
tran 20u 70m 0 $&nz_tmax
wrdata quiet4.dat line flag a0 xk0.xch0.xc.d nz0
alterparam ilev=5n
reset
tran 20u 70m 0 $&nz_tmax
wrdata quiet5.dat line flag a0 xk0.xch0.xc.d nz0
echo "quiet1.dat to quiet5.dat written"
.endc

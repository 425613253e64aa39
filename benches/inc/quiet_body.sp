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
* Noise: a unit Gaussian voltage held for nz_t (a current source's TRRANDOM with a delay never
* starts in ngspice: no breakpoint at TD), turned into sigma x v(nz_k) amperes from A_k.
VNZ0 nz0 0 DC 0 TRRANDOM(2 {nz_t} {nz_td} 1 0)
GNZ0 a0 0 nz0 0 {nz_sig}
VNZ1 nz1 0 DC 0 TRRANDOM(2 {nz_t} {nz_td} 1 0)
GNZ1 a1 0 nz1 0 {nz_sig}
VNZ2 nz2 0 DC 0 TRRANDOM(2 {nz_t} {nz_td} 1 0)
GNZ2 a2 0 nz2 0 {nz_sig}
VNZ3 nz3 0 DC 0 TRRANDOM(2 {nz_t} {nz_td} 1 0)
GNZ3 a3 0 nz3 0 {nz_sig}
VNZ4 nz4 0 DC 0 TRRANDOM(2 {nz_t} {nz_td} 1 0)
GNZ4 a4 0 nz4 0 {nz_sig}
VNZ5 nz5 0 DC 0 TRRANDOM(2 {nz_t} {nz_td} 1 0)
GNZ5 a5 0 nz5 0 {nz_sig}
VNZ6 nz6 0 DC 0 TRRANDOM(2 {nz_t} {nz_td} 1 0)
GNZ6 a6 0 nz6 0 {nz_sig}
VNZ7 nz7 0 DC 0 TRRANDOM(2 {nz_t} {nz_td} 1 0)
GNZ7 a7 0 nz7 0 {nz_sig}
.option gmin=1e-14 abstol=1e-14 reltol=1e-4
.csparam vdd_set={vdd}
.control
set num_threads=1
echo "$&vdd_set" > stim.txt
set wr_singlescale
set wr_vecnames
save line flag a0 xk0.xch0.xc.d nz0
tran 20u 70m 0 50u
wrdata quiet1.dat line flag a0 xk0.xch0.xc.d nz0
alterparam ilev=1n
reset
tran 20u 70m 0 50u
wrdata quiet2.dat line flag a0 xk0.xch0.xc.d nz0
alterparam ilev=10n
reset
tran 20u 70m 0 50u
wrdata quiet3.dat line flag a0 xk0.xch0.xc.d nz0
alterparam ilev=100p
alterparam ramp=1
reset
tran 20u 70m 0 50u
wrdata quiet4.dat line flag a0 xk0.xch0.xc.d nz0
alterparam ilev=5n
reset
tran 20u 70m 0 50u
wrdata quiet5.dat line flag a0 xk0.xch0.xc.d nz0
echo "quiet1.dat to quiet5.dat written"
.endc

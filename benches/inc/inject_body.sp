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
* Unit seeded sources, four a channel (pedestal, C0, C1, C2 groups; inc/noise_a.sp: Gaussian knots
* nz_t apart, raised-cosine joins), and each channel's noise current at A: sum of group sigma x unit
* source x its line / VDD. Each source draws its two hash constants from the run's seed; the second
* .param line holds each draw (a random .param is drawn anew at each use in an expression).
.param nz_rap0=aunif(15, 5) nz_rbp0=aunif(500, 500)
.param nz_ap0={nz_rap0} nz_bp0={nz_rbp0}
BVNZp0 nzp0 0 V = nz_v((time - nz_td)/nz_t, nz_ap0, nz_bp0)
.param nz_ra00=aunif(15, 5) nz_rb00=aunif(500, 500)
.param nz_a00={nz_ra00} nz_b00={nz_rb00}
BVNZ00 nz00 0 V = nz_v((time - nz_td)/nz_t, nz_a00, nz_b00)
.param nz_ra10=aunif(15, 5) nz_rb10=aunif(500, 500)
.param nz_a10={nz_ra10} nz_b10={nz_rb10}
BVNZ10 nz10 0 V = nz_v((time - nz_td)/nz_t, nz_a10, nz_b10)
.param nz_ra20=aunif(15, 5) nz_rb20=aunif(500, 500)
.param nz_a20={nz_ra20} nz_b20={nz_rb20}
BVNZ20 nz20 0 V = nz_v((time - nz_td)/nz_t, nz_a20, nz_b20)
.param nz_rap1=aunif(15, 5) nz_rbp1=aunif(500, 500)
.param nz_ap1={nz_rap1} nz_bp1={nz_rbp1}
BVNZp1 nzp1 0 V = nz_v((time - nz_td)/nz_t, nz_ap1, nz_bp1)
.param nz_ra01=aunif(15, 5) nz_rb01=aunif(500, 500)
.param nz_a01={nz_ra01} nz_b01={nz_rb01}
BVNZ01 nz01 0 V = nz_v((time - nz_td)/nz_t, nz_a01, nz_b01)
.param nz_ra11=aunif(15, 5) nz_rb11=aunif(500, 500)
.param nz_a11={nz_ra11} nz_b11={nz_rb11}
BVNZ11 nz11 0 V = nz_v((time - nz_td)/nz_t, nz_a11, nz_b11)
.param nz_ra21=aunif(15, 5) nz_rb21=aunif(500, 500)
.param nz_a21={nz_ra21} nz_b21={nz_rb21}
BVNZ21 nz21 0 V = nz_v((time - nz_td)/nz_t, nz_a21, nz_b21)
.param nz_rap2=aunif(15, 5) nz_rbp2=aunif(500, 500)
.param nz_ap2={nz_rap2} nz_bp2={nz_rbp2}
BVNZp2 nzp2 0 V = nz_v((time - nz_td)/nz_t, nz_ap2, nz_bp2)
.param nz_ra02=aunif(15, 5) nz_rb02=aunif(500, 500)
.param nz_a02={nz_ra02} nz_b02={nz_rb02}
BVNZ02 nz02 0 V = nz_v((time - nz_td)/nz_t, nz_a02, nz_b02)
.param nz_ra12=aunif(15, 5) nz_rb12=aunif(500, 500)
.param nz_a12={nz_ra12} nz_b12={nz_rb12}
BVNZ12 nz12 0 V = nz_v((time - nz_td)/nz_t, nz_a12, nz_b12)
.param nz_ra22=aunif(15, 5) nz_rb22=aunif(500, 500)
.param nz_a22={nz_ra22} nz_b22={nz_rb22}
BVNZ22 nz22 0 V = nz_v((time - nz_td)/nz_t, nz_a22, nz_b22)
.param nz_rap3=aunif(15, 5) nz_rbp3=aunif(500, 500)
.param nz_ap3={nz_rap3} nz_bp3={nz_rbp3}
BVNZp3 nzp3 0 V = nz_v((time - nz_td)/nz_t, nz_ap3, nz_bp3)
.param nz_ra03=aunif(15, 5) nz_rb03=aunif(500, 500)
.param nz_a03={nz_ra03} nz_b03={nz_rb03}
BVNZ03 nz03 0 V = nz_v((time - nz_td)/nz_t, nz_a03, nz_b03)
.param nz_ra13=aunif(15, 5) nz_rb13=aunif(500, 500)
.param nz_a13={nz_ra13} nz_b13={nz_rb13}
BVNZ13 nz13 0 V = nz_v((time - nz_td)/nz_t, nz_a13, nz_b13)
.param nz_ra23=aunif(15, 5) nz_rb23=aunif(500, 500)
.param nz_a23={nz_ra23} nz_b23={nz_rb23}
BVNZ23 nz23 0 V = nz_v((time - nz_td)/nz_t, nz_a23, nz_b23)
.param nz_rap4=aunif(15, 5) nz_rbp4=aunif(500, 500)
.param nz_ap4={nz_rap4} nz_bp4={nz_rbp4}
BVNZp4 nzp4 0 V = nz_v((time - nz_td)/nz_t, nz_ap4, nz_bp4)
.param nz_ra04=aunif(15, 5) nz_rb04=aunif(500, 500)
.param nz_a04={nz_ra04} nz_b04={nz_rb04}
BVNZ04 nz04 0 V = nz_v((time - nz_td)/nz_t, nz_a04, nz_b04)
.param nz_ra14=aunif(15, 5) nz_rb14=aunif(500, 500)
.param nz_a14={nz_ra14} nz_b14={nz_rb14}
BVNZ14 nz14 0 V = nz_v((time - nz_td)/nz_t, nz_a14, nz_b14)
.param nz_ra24=aunif(15, 5) nz_rb24=aunif(500, 500)
.param nz_a24={nz_ra24} nz_b24={nz_rb24}
BVNZ24 nz24 0 V = nz_v((time - nz_td)/nz_t, nz_a24, nz_b24)
.param nz_rap5=aunif(15, 5) nz_rbp5=aunif(500, 500)
.param nz_ap5={nz_rap5} nz_bp5={nz_rbp5}
BVNZp5 nzp5 0 V = nz_v((time - nz_td)/nz_t, nz_ap5, nz_bp5)
.param nz_ra05=aunif(15, 5) nz_rb05=aunif(500, 500)
.param nz_a05={nz_ra05} nz_b05={nz_rb05}
BVNZ05 nz05 0 V = nz_v((time - nz_td)/nz_t, nz_a05, nz_b05)
.param nz_ra15=aunif(15, 5) nz_rb15=aunif(500, 500)
.param nz_a15={nz_ra15} nz_b15={nz_rb15}
BVNZ15 nz15 0 V = nz_v((time - nz_td)/nz_t, nz_a15, nz_b15)
.param nz_ra25=aunif(15, 5) nz_rb25=aunif(500, 500)
.param nz_a25={nz_ra25} nz_b25={nz_rb25}
BVNZ25 nz25 0 V = nz_v((time - nz_td)/nz_t, nz_a25, nz_b25)
.param nz_rap6=aunif(15, 5) nz_rbp6=aunif(500, 500)
.param nz_ap6={nz_rap6} nz_bp6={nz_rbp6}
BVNZp6 nzp6 0 V = nz_v((time - nz_td)/nz_t, nz_ap6, nz_bp6)
.param nz_ra06=aunif(15, 5) nz_rb06=aunif(500, 500)
.param nz_a06={nz_ra06} nz_b06={nz_rb06}
BVNZ06 nz06 0 V = nz_v((time - nz_td)/nz_t, nz_a06, nz_b06)
.param nz_ra16=aunif(15, 5) nz_rb16=aunif(500, 500)
.param nz_a16={nz_ra16} nz_b16={nz_rb16}
BVNZ16 nz16 0 V = nz_v((time - nz_td)/nz_t, nz_a16, nz_b16)
.param nz_ra26=aunif(15, 5) nz_rb26=aunif(500, 500)
.param nz_a26={nz_ra26} nz_b26={nz_rb26}
BVNZ26 nz26 0 V = nz_v((time - nz_td)/nz_t, nz_a26, nz_b26)
.param nz_rap7=aunif(15, 5) nz_rbp7=aunif(500, 500)
.param nz_ap7={nz_rap7} nz_bp7={nz_rbp7}
BVNZp7 nzp7 0 V = nz_v((time - nz_td)/nz_t, nz_ap7, nz_bp7)
.param nz_ra07=aunif(15, 5) nz_rb07=aunif(500, 500)
.param nz_a07={nz_ra07} nz_b07={nz_rb07}
BVNZ07 nz07 0 V = nz_v((time - nz_td)/nz_t, nz_a07, nz_b07)
.param nz_ra17=aunif(15, 5) nz_rb17=aunif(500, 500)
.param nz_a17={nz_ra17} nz_b17={nz_rb17}
BVNZ17 nz17 0 V = nz_v((time - nz_td)/nz_t, nz_a17, nz_b17)
.param nz_ra27=aunif(15, 5) nz_rb27=aunif(500, 500)
.param nz_a27={nz_ra27} nz_b27={nz_rb27}
BVNZ27 nz27 0 V = nz_v((time - nz_td)/nz_t, nz_a27, nz_b27)
BNZ0 a0 0 I = {nz_s1/vdd}*(1.41421356*v(nzp0)*v(ped) + v(nz00)*v(c0_0) + 1.41421356*v(nz10)*v(c1_0) + 2*v(nz20)*v(c2_0))
BNZ1 a1 0 I = {nz_s1/vdd}*(1.41421356*v(nzp1)*v(ped) + v(nz01)*v(c0_1) + 1.41421356*v(nz11)*v(c1_1) + 2*v(nz21)*v(c2_1))
BNZ2 a2 0 I = {nz_s1/vdd}*(1.41421356*v(nzp2)*v(ped) + v(nz02)*v(c0_2) + 1.41421356*v(nz12)*v(c1_2) + 2*v(nz22)*v(c2_2))
BNZ3 a3 0 I = {nz_s1/vdd}*(1.41421356*v(nzp3)*v(ped) + v(nz03)*v(c0_3) + 1.41421356*v(nz13)*v(c1_3) + 2*v(nz23)*v(c2_3))
BNZ4 a4 0 I = {nz_s1/vdd}*(1.41421356*v(nzp4)*v(ped) + v(nz04)*v(c0_4) + 1.41421356*v(nz14)*v(c1_4) + 2*v(nz24)*v(c2_4))
BNZ5 a5 0 I = {nz_s1/vdd}*(1.41421356*v(nzp5)*v(ped) + v(nz05)*v(c0_5) + 1.41421356*v(nz15)*v(c1_5) + 2*v(nz25)*v(c2_5))
BNZ6 a6 0 I = {nz_s1/vdd}*(1.41421356*v(nzp6)*v(ped) + v(nz06)*v(c0_6) + 1.41421356*v(nz16)*v(c1_6) + 2*v(nz26)*v(c2_6))
BNZ7 a7 0 I = {nz_s1/vdd}*(1.41421356*v(nzp7)*v(ped) + v(nz07)*v(c0_7) + 1.41421356*v(nz17)*v(c1_7) + 2*v(nz27)*v(c2_7))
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
save nzp0 flag line a0 a1 a2 a3 a4 a5 a6 a7 xk0.vbi xk1.vbi
+ xk0.xch0.xc.d xk0.xch1.xc.d xk0.xch2.xc.d xk0.xch3.xc.d xk1.xch0.xc.d xk1.xch1.xc.d xk1.xch2.xc.d xk1.xch3.xc.d
+ xk0.xch0.xc.o2 xk0.xch1.xc.o2 xk0.xch2.xc.o2 xk0.xch3.xc.o2 xk1.xch0.xc.o2 xk1.xch1.xc.o2 xk1.xch2.xc.o2 xk1.xch3.xc.o2
tran 20u 822m 0 $&nz_tmax
wrdata inject.dat nzp0 flag line a0 a1 a2 a3 a4 a5 a6 a7 xk0.vbi xk1.vbi
+ xk0.xch0.xc.d xk0.xch1.xc.d xk0.xch2.xc.d xk0.xch3.xc.d xk1.xch0.xc.d xk1.xch1.xc.d xk1.xch2.xc.d xk1.xch3.xc.d
+ xk0.xch0.xc.o2 xk0.xch1.xc.o2 xk0.xch2.xc.o2 xk0.xch3.xc.o2 xk1.xch0.xc.o2 xk1.xch1.xc.o2 xk1.xch2.xc.o2 xk1.xch3.xc.o2
echo "inject.dat written"
.endc

LECTO theta bench: each channel's real comparator threshold at rest
* Project rows theta_mean and theta_sigma (design review R11): 100 pA in every channel, no event;
* each channel's real theta = I(MCL) / I(MPM) at rest, the current the clamp MCL supplies to D over
* the copy that MPM delivers. The deck reads net voltages only (the extracted core renumbers its
* devices): a probe per channel copies V(D), V(P), V(M) and the core's VBC through unity VCVSs onto
* bench-side replicas of MCL and MPM (same model, size and junctions as in cells/lecto_comp.spice;
* benches/post/theta.py refuses the run if they differ) and reads their drain currents. Each probe
* holds 8 replicas of each device, averaged, so that with mismatch on their own draws add little:
* what remains is the real MCL's and MPM's own draw against the nominal device (about 4% of theta,
* added in quadrature: the measured sigma is a little high, never low).
* Mean of the last 2 ms of a 20 ms transient (a failed operating point would hide in an op).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include inc/column_dut.sp
VDD vdd 0 {vdd}
.include inc/lines_idle.sp
IPH0 a0 0 100p
IPH1 a1 0 100p
IPH2 a2 0 100p
IPH3 a3 0 100p
IPH4 a4 0 100p
IPH5 a5 0 100p
IPH6 a6 0 100p
IPH7 a7 0 100p
* Probe of one channel: nets D, P, M of its comparator and VBC of its core (inputs only, VCVSs);
* CL and PM are the replicas' supply nodes, fed by the ammeters VCL_k and VPM_k from VDD.
.subckt theta_probe d p m vbc cl pm vdd vss
ED dr vss d vss 1
EP pr vss p vss 1
EM mr vss m vss 1
EC cr vss vbc vss 1
* MCL replicas: nfet_01v8 W=0.5 L=20, drain on VDD (here CL), gate VBC, source D
XCL1 cl cr dr vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCL2 cl cr dr vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCL3 cl cr dr vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCL4 cl cr dr vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCL5 cl cr dr vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCL6 cl cr dr vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCL7 cl cr dr vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCL8 cl cr dr vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* MPM replicas: pfet_01v8 W=20 L=3, source VDD (here PM), gate P, drain M, body VDD
XPM1 mr pr pm vdd sky130_fd_pr__pfet_01v8 W=20 L=3 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPM2 mr pr pm vdd sky130_fd_pr__pfet_01v8 W=20 L=3 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPM3 mr pr pm vdd sky130_fd_pr__pfet_01v8 W=20 L=3 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPM4 mr pr pm vdd sky130_fd_pr__pfet_01v8 W=20 L=3 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPM5 mr pr pm vdd sky130_fd_pr__pfet_01v8 W=20 L=3 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPM6 mr pr pm vdd sky130_fd_pr__pfet_01v8 W=20 L=3 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPM7 mr pr pm vdd sky130_fd_pr__pfet_01v8 W=20 L=3 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPM8 mr pr pm vdd sky130_fd_pr__pfet_01v8 W=20 L=3 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends theta_probe
VCL0 vdd cl0 0
VPM0 vdd pm0 0
XTH0 xk0.xch0.xc.d xk0.xch0.p xk0.xch0.xc.m xk0.vbc cl0 pm0 vdd 0 theta_probe
VCL1 vdd cl1 0
VPM1 vdd pm1 0
XTH1 xk0.xch1.xc.d xk0.xch1.p xk0.xch1.xc.m xk0.vbc cl1 pm1 vdd 0 theta_probe
VCL2 vdd cl2 0
VPM2 vdd pm2 0
XTH2 xk0.xch2.xc.d xk0.xch2.p xk0.xch2.xc.m xk0.vbc cl2 pm2 vdd 0 theta_probe
VCL3 vdd cl3 0
VPM3 vdd pm3 0
XTH3 xk0.xch3.xc.d xk0.xch3.p xk0.xch3.xc.m xk0.vbc cl3 pm3 vdd 0 theta_probe
VCL4 vdd cl4 0
VPM4 vdd pm4 0
XTH4 xk1.xch0.xc.d xk1.xch0.p xk1.xch0.xc.m xk1.vbc cl4 pm4 vdd 0 theta_probe
VCL5 vdd cl5 0
VPM5 vdd pm5 0
XTH5 xk1.xch1.xc.d xk1.xch1.p xk1.xch1.xc.m xk1.vbc cl5 pm5 vdd 0 theta_probe
VCL6 vdd cl6 0
VPM6 vdd pm6 0
XTH6 xk1.xch2.xc.d xk1.xch2.p xk1.xch2.xc.m xk1.vbc cl6 pm6 vdd 0 theta_probe
VCL7 vdd cl7 0
VPM7 vdd pm7 0
XTH7 xk1.xch3.xc.d xk1.xch3.p xk1.xch3.xc.m xk1.vbc cl7 pm7 vdd 0 theta_probe
* KLU: the sparse solver that factors this column about twice as fast as ngspice's default
.option klu gmin=1e-14 abstol=1e-14 reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vcl0) i(vcl1) i(vcl2) i(vcl3) i(vcl4) i(vcl5) i(vcl6) i(vcl7)
+ i(vpm0) i(vpm1) i(vpm2) i(vpm3) i(vpm4) i(vpm5) i(vpm6) i(vpm7) flag
tran 20u 20m 0 100u
wrdata theta.dat i(vcl0) i(vcl1) i(vcl2) i(vcl3) i(vcl4) i(vcl5) i(vcl6) i(vcl7)
+ i(vpm0) i(vpm1) i(vpm2) i(vpm3) i(vpm4) i(vpm5) i(vpm6) i(vpm7) flag
echo "theta.dat written"
.endc
.end

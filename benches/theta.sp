LECTO theta bench: each channel's real comparator threshold at rest
* Project rows theta_mean and theta_sigma (design review R11): 100 pA in every channel, no event;
* each channel's real theta = I(MCL) / I(MPM) at rest, the current the clamp MCL supplies to D over
* the copy that MPM1 and MPM2 deliver. By Kirchhoff at D, I(MPM) = I(MNT) - I(MCL), where MNT is the
* copy's sink of 10 units: so the deck reads MNT's current and MCL's, never MPM's, and the copy's own
* mismatch draw is in the figure (design review, lesser note: a replica of MPM had the nominal
* device's). The deck reads net voltages only (the extracted core renumbers its devices): a probe
* per channel copies V(D), V(F) (MCL's drain), V(N) (MNT's drain), VBC and VBN through unity VCVSs
* onto bench-side replicas of MCL and of one MNT unit (same model, size and junctions as in
* cells/lecto_comp.spice; benches/post/theta.py refuses the run if they differ) and reads their
* drain currents. Each probe holds 8 replicas of each device, averaged, so that with mismatch on
* their own draws add little: what remains is the real MCL's own draw against the nominal device
* (about 4% of theta, added in quadrature) and the real MNT units' (10 units, about 1% of their sum):
* the measured sigma is a little high, never low.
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
* Probe of one channel: nets D, F, N of its comparator and VBC, VBN of its core (inputs only, VCVSs);
* CL and NT are the replicas' drain nodes, fed by the ammeters VCL_k and VNT_k from copies of V(F)
* and V(N), so each replica sits at its device's own drain voltage.
.subckt theta_probe d vbc vbn cl nt vdd vss
ED dr vss d vss 1
EC cr vss vbc vss 1
EB br vss vbn vss 1
* MCL replicas: nfet_01v8 W=0.5 L=20, drain F (here CL), gate VBC, source D
XCL1 cl cr dr vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCL2 cl cr dr vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCL3 cl cr dr vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCL4 cl cr dr vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCL5 cl cr dr vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCL6 cl cr dr vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCL7 cl cr dr vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCL8 cl cr dr vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* MNT unit replicas: nfet_01v8 W=1 L=20, drain N (here NT), gate VBN, source VSS
XNT1 nt br vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNT2 nt br vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNT3 nt br vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNT4 nt br vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNT5 nt br vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNT6 nt br vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNT7 nt br vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNT8 nt br vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends theta_probe
EF0 f0 0 xk0.xch0.xc.f 0 1
VCL0 f0 cl0 0
EN0 n0 0 xk0.xch0.xc.n 0 1
VNT0 n0 nt0 0
XTH0 xk0.xch0.xc.d xk0.vbc xk0.vbn cl0 nt0 vdd 0 theta_probe
EF1 f1 0 xk0.xch1.xc.f 0 1
VCL1 f1 cl1 0
EN1 n1 0 xk0.xch1.xc.n 0 1
VNT1 n1 nt1 0
XTH1 xk0.xch1.xc.d xk0.vbc xk0.vbn cl1 nt1 vdd 0 theta_probe
EF2 f2 0 xk0.xch2.xc.f 0 1
VCL2 f2 cl2 0
EN2 n2 0 xk0.xch2.xc.n 0 1
VNT2 n2 nt2 0
XTH2 xk0.xch2.xc.d xk0.vbc xk0.vbn cl2 nt2 vdd 0 theta_probe
EF3 f3 0 xk0.xch3.xc.f 0 1
VCL3 f3 cl3 0
EN3 n3 0 xk0.xch3.xc.n 0 1
VNT3 n3 nt3 0
XTH3 xk0.xch3.xc.d xk0.vbc xk0.vbn cl3 nt3 vdd 0 theta_probe
EF4 f4 0 xk1.xch0.xc.f 0 1
VCL4 f4 cl4 0
EN4 n4 0 xk1.xch0.xc.n 0 1
VNT4 n4 nt4 0
XTH4 xk1.xch0.xc.d xk1.vbc xk1.vbn cl4 nt4 vdd 0 theta_probe
EF5 f5 0 xk1.xch1.xc.f 0 1
VCL5 f5 cl5 0
EN5 n5 0 xk1.xch1.xc.n 0 1
VNT5 n5 nt5 0
XTH5 xk1.xch1.xc.d xk1.vbc xk1.vbn cl5 nt5 vdd 0 theta_probe
EF6 f6 0 xk1.xch2.xc.f 0 1
VCL6 f6 cl6 0
EN6 n6 0 xk1.xch2.xc.n 0 1
VNT6 n6 nt6 0
XTH6 xk1.xch2.xc.d xk1.vbc xk1.vbn cl6 nt6 vdd 0 theta_probe
EF7 f7 0 xk1.xch3.xc.f 0 1
VCL7 f7 cl7 0
EN7 n7 0 xk1.xch3.xc.n 0 1
VNT7 n7 nt7 0
XTH7 xk1.xch3.xc.d xk1.vbc xk1.vbn cl7 nt7 vdd 0 theta_probe
* KLU: the sparse solver that factors this column about twice as fast as ngspice's default
.option klu gmin=1e-14 abstol=1e-14 reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vcl0) i(vcl1) i(vcl2) i(vcl3) i(vcl4) i(vcl5) i(vcl6) i(vcl7)
+ i(vnt0) i(vnt1) i(vnt2) i(vnt3) i(vnt4) i(vnt5) i(vnt6) i(vnt7) flag
tran 20u 20m 0 100u
wrdata theta.dat i(vcl0) i(vcl1) i(vcl2) i(vcl3) i(vcl4) i(vcl5) i(vcl6) i(vcl7)
+ i(vnt0) i(vnt1) i(vnt2) i(vnt3) i(vnt4) i(vnt5) i(vnt6) i(vnt7) flag
echo "theta.dat written"
.endc
.end

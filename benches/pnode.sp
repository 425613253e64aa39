LECTO P-node bench: the capacitive copy at P and the comparator's least charge packet
* Project bench (design review R1, R2).
* Part 1: channel 0 steps from 100 pA to 150 pA at 10 ms. A replica of MPP's self-cascoded diode
* (MPP over MPPC, same devices and sizes as in lecto_comp; benches/post/pnode.py checks them), its
* gates and drain driven from V(P) by a unity VCVS so that it loads nothing, gives MPP's current:
* x_50p = peak I(MPP) / I_p - 1 (plan: at least 0.3). The current is the replica's channel current
* (@m...[id] of its upper device): the VCVS's own current holds the displacement current of the
* replica's 60 um2 gate as P moves, 30 pA at the step's edge, which had read as copy gain.
* Part 2: charge packets drawn from P of channel 1 (what C does in a brighter step): 20 us pulses
* of 5, 10, 15, 20, 30, 40, 60, 80, 120, 160 fC at 20 ms + 10 ms x n (P holds C + C_P, about 6.4 pF, so
* a packet moves it by Q / 6.4 pF). q_min_fc is the least packet after which FLAG rises
* within 5 ms, with every larger packet flagging too (benches/post/pnode.py).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include inc/column_dut.sp
VDD vdd 0 {vdd}
.include inc/lines_idle.sp
IPH0 a0 0 PWL(0 100p 10m 100p 10.001m 150p)
IPH1 a1 0 100p
IPH2 a2 0 100p
IPH3 a3 0 100p
IPH4 a4 0 100p
IPH5 a5 0 100p
IPH6 a6 0 100p
IPH7 a7 0 100p
* Replica of MPP's diode (MPP W=20 L=3 over MPPC W=4 L=0.5, gates on P) on a copy of V(P) of channel 0.
EREP prep 0 xk0.xch0.p 0 1
XMPPR qrep prep vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=3 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPPCR prep prep qrep vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Charge packets drawn from P of channel 1: 20 us pulses, amplitude q / 20 us.
IPK xk0.xch1.p 0 PWL(0 0
+ 20m 0 20.0001m 250p 20.0199m 250p 20.02m 0
+ 30m 0 30.0001m 500p 30.0199m 500p 30.02m 0
+ 40m 0 40.0001m 750p 40.0199m 750p 40.02m 0
+ 50m 0 50.0001m 1n 50.0199m 1n 50.02m 0
+ 60m 0 60.0001m 1.5n 60.0199m 1.5n 60.02m 0
+ 70m 0 70.0001m 2n 70.0199m 2n 70.02m 0
+ 80m 0 80.0001m 3n 80.0199m 3n 80.02m 0
+ 90m 0 90.0001m 4n 90.0199m 4n 90.02m 0
+ 100m 0 100.0001m 6n 100.0199m 6n 100.02m 0
+ 110m 0 110.0001m 8n 110.0199m 8n 110.02m 0)
* KLU: the sparse solver that factors this column about twice as fast as ngspice's default
.option klu gmin=1e-14 abstol=1e-14 reltol=1e-4
.csparam vdd_set={vdd}
.control
set num_threads=1
echo "$&vdd_set" > stim.txt
set wr_singlescale
set wr_vecnames
save @m.xmppr.msky130_fd_pr__pfet_01v8[id] flag xk0.xch0.p xk0.xch1.xc.d
tran 10u 120m 0 20u
let impp = @m.xmppr.msky130_fd_pr__pfet_01v8[id]
wrdata pnode.dat impp flag xk0.xch0.p xk0.xch1.xc.d
echo "pnode.dat written"
.endc
.end

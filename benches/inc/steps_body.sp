* Common body of the step, weak and ratio benches: the column with each channel k stepping from i0
* to i0 + istep at t_k = 20 ms + k x 25 ms (1 us edge), held 20 ms, and back at t_k + 20 ms; 5 ms
* of recovery follow before the next channel's step (design review R13: a flag counts only before
* the return edge). The deck that includes it sets vdd, i0 and istep.
* Block bench of MP2 (design review R12): XN2, a separate device of MP2's size (checked against
* cells/lecto_cmdiff.spice by benches/post/steps.py), carries a forced current, i0 until 20 ms and
* i0 + istep after; a servo holds its drain at V(a0) (V_SD of channel 0's MP2, which sits at i0
* until 20 ms and at i0 + istep until 40 ms): V_SG = 100 (V_A - V_drain), so the drain sits 6 mV
* under V_A, and 10 pF on the drain keep the servo slow (tens of us) for the transient. V_SG is
* bounded to 0 to 1.2 V: unbounded, the operating point settled with the gate at 8 V, where the
* drain's gate-induced leakage carried the forced current. n of MP2 comes from its V_SG at the two
* currents, never from the channel's own levels.
* Written data: steps.dat (V_A, G, D and the second inverter's output of each channel, LINE, FLAG and
* the block device's gate) for benches/post/steps.py.
.include column_dut.sp
VDD vdd 0 {vdd}
.include lines_idle.sp
* Photocurrents: I0, stepping by istep in a 1 us edge at t_k = 20 ms + k x 25 ms, back at t_k + 20 ms.
IPH0 a0 0 PWL(0 {i0} 20m {i0} 20.001m {i0+istep} 40m {i0+istep} 40.001m {i0})
IPH1 a1 0 PWL(0 {i0} 45m {i0} 45.001m {i0+istep} 65m {i0+istep} 65.001m {i0})
IPH2 a2 0 PWL(0 {i0} 70m {i0} 70.001m {i0+istep} 90m {i0+istep} 90.001m {i0})
IPH3 a3 0 PWL(0 {i0} 95m {i0} 95.001m {i0+istep} 115m {i0+istep} 115.001m {i0})
IPH4 a4 0 PWL(0 {i0} 120m {i0} 120.001m {i0+istep} 140m {i0+istep} 140.001m {i0})
IPH5 a5 0 PWL(0 {i0} 145m {i0} 145.001m {i0+istep} 165m {i0+istep} 165.001m {i0})
IPH6 a6 0 PWL(0 {i0} 170m {i0} 170.001m {i0+istep} 190m {i0+istep} 190.001m {i0})
IPH7 a7 0 PWL(0 {i0} 195m {i0} 195.001m {i0+istep} 215m {i0+istep} 215.001m {i0})
* Block bench of MP2: the device (pfet_01v8 W=8 L=0.5, as XMP2 in lecto_cmdiff), its forced current,
* and the servo of its gate n2g that holds its drain n2d at V(a0).
XN2 n2d n2g vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
IN2 n2d 0 PWL(0 {i0} 20m {i0} 20.001m {i0+istep})
BN2 n2g 0 V = V(vdd) - max(0, min(1.2, 100 * (V(a0) - V(n2d))))
CN2 n2d 0 10p
* KLU: the sparse solver that factors this column about twice as fast as ngspice's default
.option klu gmin=1e-14 abstol=1e-14 reltol=1e-4
.csparam i0={i0}
.csparam istep={istep}
.csparam vdd_set={vdd}
.control
set num_threads=1
echo "$&i0 $&istep $&vdd_set" > stim.txt
save a0 a1 a2 a3 a4 a5 a6 a7 line flag n2g n2d
+ xk0.xch0.xd.g xk0.xch1.xd.g xk0.xch2.xd.g xk0.xch3.xd.g xk1.xch0.xd.g xk1.xch1.xd.g xk1.xch2.xd.g xk1.xch3.xd.g
+ xk0.xch0.xc.d xk0.xch1.xc.d xk0.xch2.xc.d xk0.xch3.xc.d
+ xk1.xch0.xc.d xk1.xch1.xc.d xk1.xch2.xc.d xk1.xch3.xc.d
+ xk0.xch0.xc.o2 xk0.xch1.xc.o2 xk0.xch2.xc.o2 xk0.xch3.xc.o2
+ xk1.xch0.xc.o2 xk1.xch1.xc.o2 xk1.xch2.xc.o2 xk1.xch3.xc.o2
* at most 50 us between points: the flag comes 0.3 ms or more after a step and its pulse lasts about
* 1 ms, and the error control cuts the steps finer at every edge (20 us cost twice the run time)
tran 10u 220m 0 50u
set wr_singlescale
set wr_vecnames
wrdata steps.dat a0 a1 a2 a3 a4 a5 a6 a7 line flag n2g n2d
+ xk0.xch0.xd.g xk0.xch1.xd.g xk0.xch2.xd.g xk0.xch3.xd.g xk1.xch0.xd.g xk1.xch1.xd.g xk1.xch2.xd.g xk1.xch3.xd.g
+ xk0.xch0.xc.d xk0.xch1.xc.d xk0.xch2.xc.d xk0.xch3.xc.d
+ xk1.xch0.xc.d xk1.xch1.xc.d xk1.xch2.xc.d xk1.xch3.xc.d
+ xk0.xch0.xc.o2 xk0.xch1.xc.o2 xk0.xch2.xc.o2 xk0.xch3.xc.o2
+ xk1.xch0.xc.o2 xk1.xch1.xc.o2 xk1.xch2.xc.o2 xk1.xch3.xc.o2
echo "steps.dat and stim.txt written"
.endc

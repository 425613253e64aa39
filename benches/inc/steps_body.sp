* Common body of the step, weak and ratio benches and of the datasheet's curve benches: the column
* with each channel k stepping from i0_k to i0_k + is_k at t_k = 20 ms + k x 25 ms (1 us edge),
* held 20 ms, and back at t_k + 20 ms; 5 ms of recovery follow before the next channel's step
* (design review R13: a flag counts only before the return edge). The deck that includes it sets vdd
* and each channel's i0_k and is_k (inc/steps_same.sp sets them all to the deck's i0 and istep).
* Block bench of MP2 (design review R12): XN2, a separate device of MP2's size (checked against
* cells/lecto_cmdiff.spice by benches/post/steps.py), carries channel 0's current: i0_0 until 20 ms
* and i0_0 + is_0 after; a servo holds its drain at V(a0) (V_SD of channel 0's MP2, which sits at
* i0_0 until 20 ms and at i0_0 + is_0 until 40 ms): V_SG = 100 (V_A - V_drain), so the drain sits 6 mV
* under V_A, and 10 pF on the drain keep the servo slow (tens of us) for the transient. V_SG is
* bounded to 0 to 1.2 V: unbounded, the operating point settled with the gate at 8 V, where the
* drain's gate-induced leakage carried the forced current. n of MP2 comes from its V_SG at the two
* currents, never from the channel's own levels.
* Written data: steps.dat (V_A, G, D and the second inverter's output of each channel, LINE, FLAG and
* the block device's gate) for benches/post/steps.py.
.include column_dut.sp
VDD vdd 0 {vdd}
.include lines_idle.sp
* Photocurrents: i0_k, stepping by is_k in a 1 us edge at t_k = 20 ms + k x 25 ms, back at t_k + 20 ms.
IPH0 a0 0 PWL(0 {i0_0} 20m {i0_0} 20.001m {i0_0+is_0} 40m {i0_0+is_0} 40.001m {i0_0})
IPH1 a1 0 PWL(0 {i0_1} 45m {i0_1} 45.001m {i0_1+is_1} 65m {i0_1+is_1} 65.001m {i0_1})
IPH2 a2 0 PWL(0 {i0_2} 70m {i0_2} 70.001m {i0_2+is_2} 90m {i0_2+is_2} 90.001m {i0_2})
IPH3 a3 0 PWL(0 {i0_3} 95m {i0_3} 95.001m {i0_3+is_3} 115m {i0_3+is_3} 115.001m {i0_3})
IPH4 a4 0 PWL(0 {i0_4} 120m {i0_4} 120.001m {i0_4+is_4} 140m {i0_4+is_4} 140.001m {i0_4})
IPH5 a5 0 PWL(0 {i0_5} 145m {i0_5} 145.001m {i0_5+is_5} 165m {i0_5+is_5} 165.001m {i0_5})
IPH6 a6 0 PWL(0 {i0_6} 170m {i0_6} 170.001m {i0_6+is_6} 190m {i0_6+is_6} 190.001m {i0_6})
IPH7 a7 0 PWL(0 {i0_7} 195m {i0_7} 195.001m {i0_7+is_7} 215m {i0_7+is_7} 215.001m {i0_7})
* Block bench of MP2: the device (pfet_01v8 W=8 L=0.5, as XMP2 in lecto_cmdiff), its forced current,
* and the servo of its gate n2g that holds its drain n2d at V(a0).
XN2 n2d n2g vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
IN2 n2d 0 PWL(0 {i0_0} 20m {i0_0} 20.001m {i0_0+is_0})
BN2 n2g 0 V = V(vdd) - max(0, min(1.2, 100 * (V(a0) - V(n2d))))
CN2 n2d 0 10p
* KLU: the sparse solver that factors this column about twice as fast as ngspice's default
.option klu gmin=1e-14 abstol=1e-14 reltol=1e-4
.csparam vdd_set={vdd}
.csparam i0_0={i0_0}
.csparam is_0={is_0}
.csparam i0_1={i0_1}
.csparam is_1={is_1}
.csparam i0_2={i0_2}
.csparam is_2={is_2}
.csparam i0_3={i0_3}
.csparam is_3={is_3}
.csparam i0_4={i0_4}
.csparam is_4={is_4}
.csparam i0_5={i0_5}
.csparam is_5={is_5}
.csparam i0_6={i0_6}
.csparam is_6={is_6}
.csparam i0_7={i0_7}
.csparam is_7={is_7}
.control
set num_threads=1
echo "$&vdd_set $&i0_0 $&is_0 $&i0_1 $&is_1 $&i0_2 $&is_2 $&i0_3 $&is_3 $&i0_4 $&is_4 $&i0_5 $&is_5 $&i0_6 $&is_6 $&i0_7 $&is_7" > stim.txt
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

* Common body of the step, weak and ratio benches: the column with each channel k stepping from i0
* to i0 + istep at t_k = 20 ms + k x 22 ms (1 us edge) and back 8 ms later. The deck that includes it
* sets vdd, i0 and istep. Written data: steps.dat (V_A, G, D and the second inverter's output of each
* channel, LINE and FLAG) for benches/post/steps.py.
.include column_dut.sp
VDD vdd 0 {vdd}
.include lines_idle.sp
* Photocurrents: I0, stepping by istep in a 1 us edge at t_k = 20 ms + k x 22 ms, back at t_k + 8 ms.
IPH0 a0 0 PWL(0 {i0} 20m {i0} 20.001m {i0+istep} 28m {i0+istep} 28.001m {i0})
IPH1 a1 0 PWL(0 {i0} 42m {i0} 42.001m {i0+istep} 50m {i0+istep} 50.001m {i0})
IPH2 a2 0 PWL(0 {i0} 64m {i0} 64.001m {i0+istep} 72m {i0+istep} 72.001m {i0})
IPH3 a3 0 PWL(0 {i0} 86m {i0} 86.001m {i0+istep} 94m {i0+istep} 94.001m {i0})
IPH4 a4 0 PWL(0 {i0} 108m {i0} 108.001m {i0+istep} 116m {i0+istep} 116.001m {i0})
IPH5 a5 0 PWL(0 {i0} 130m {i0} 130.001m {i0+istep} 138m {i0+istep} 138.001m {i0})
IPH6 a6 0 PWL(0 {i0} 152m {i0} 152.001m {i0+istep} 160m {i0+istep} 160.001m {i0})
IPH7 a7 0 PWL(0 {i0} 174m {i0} 174.001m {i0+istep} 182m {i0+istep} 182.001m {i0})
.option gmin=1e-14 abstol=1e-14 reltol=1e-4
.csparam i0={i0}
.csparam istep={istep}
.csparam vdd_set={vdd}
.control
set num_threads=1
echo "$&i0 $&istep $&vdd_set" > stim.txt
save a0 a1 a2 a3 a4 a5 a6 a7 line flag
+ xcol.xk0.xch0.xd.g xcol.xk0.xch1.xd.g xcol.xk0.xch2.xd.g xcol.xk0.xch3.xd.g xcol.xk1.xch0.xd.g xcol.xk1.xch1.xd.g xcol.xk1.xch2.xd.g xcol.xk1.xch3.xd.g
+ xcol.xk0.xch0.xc.d xcol.xk0.xch1.xc.d xcol.xk0.xch2.xc.d xcol.xk0.xch3.xc.d
+ xcol.xk1.xch0.xc.d xcol.xk1.xch1.xc.d xcol.xk1.xch2.xc.d xcol.xk1.xch3.xc.d
+ xcol.xk0.xch0.xc.o2 xcol.xk0.xch1.xc.o2 xcol.xk0.xch2.xc.o2 xcol.xk0.xch3.xc.o2
+ xcol.xk1.xch0.xc.o2 xcol.xk1.xch1.xc.o2 xcol.xk1.xch2.xc.o2 xcol.xk1.xch3.xc.o2
tran 10u 196m 0 20u
set wr_singlescale
set wr_vecnames
wrdata steps.dat a0 a1 a2 a3 a4 a5 a6 a7 line flag
+ xcol.xk0.xch0.xd.g xcol.xk0.xch1.xd.g xcol.xk0.xch2.xd.g xcol.xk0.xch3.xd.g xcol.xk1.xch0.xd.g xcol.xk1.xch1.xd.g xcol.xk1.xch2.xd.g xcol.xk1.xch3.xd.g
+ xcol.xk0.xch0.xc.d xcol.xk0.xch1.xc.d xcol.xk0.xch2.xc.d xcol.xk0.xch3.xc.d
+ xcol.xk1.xch0.xc.d xcol.xk1.xch1.xc.d xcol.xk1.xch2.xc.d xcol.xk1.xch3.xc.d
+ xcol.xk0.xch0.xc.o2 xcol.xk0.xch1.xc.o2 xcol.xk0.xch2.xc.o2 xcol.xk0.xch3.xc.o2
+ xcol.xk1.xch0.xc.o2 xcol.xk1.xch1.xc.o2 xcol.xk1.xch2.xc.o2 xcol.xk1.xch3.xc.o2
echo "steps.dat and stim.txt written"
.endc

LECTO dark bench: a darkening raises no flag, and a brighter step soon after it is flagged
* Design review R16 and R17. Every channel settles 20 ms at its starting photocurrent; then three
* windows, one after the other, so that a FLAG belongs to one window (1 us edges throughout):
*   recovery, 10 nA: channel 0 falls from 10 nA to 100 pA at 20 ms, steps to 150 pA 1 ms later and
*     returns to 100 pA 20 ms after the step (41 ms);
*   recovery, 1 nA: channel 4 (the other core) the same from 1 nA, falling at 45 ms (step 46 ms,
*     return 66 ms);
*   quiet, from 70 ms to the end at 92 ms: 10 nA to 100 pA in channels 1 and 5, 1 nA to 100 pA in
*     channels 2 and 6, 10 nA to 1 nA in channels 3 and 7 (each case in both cores), no rise.
* Until its own fall each channel holds its starting level; the other windows' channels are static.
* benches/post/dark.py prints, per recovery case, flag_ms: the time from the +50 pA step to FLAG
* above VDD/2, counted only if FLAG was low from the fall to the step (1 ms), it rose before the
* return edge, and that channel's own D (over the step bench's D_TRIP) and second inverter output O2
* rose while no other channel's O2 did (design review R13); otherwise the failing 1000 ms (rows
* dark_recovery, max 20 ms, and dark_recovery_aim, 1 ms, stretch). false_flags: the quiet cases
* (of three) with FLAG or any channel's O2 above VDD/2 at any sample from the fall to the end
* (row dark_quiet, max 0). p_excess_mv per channel: V(P) 1 ms after its fall less its mean over the
* millisecond before the fall (no row; how far the darkening lifted P).
* The levels and times are .params, written to stim.txt for the post script, which reads the cases
* from them and refuses a deck that settles, holds or watches less than 20 ms, or lets another
* channel's fall, step or return into a recovery window.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include inc/column_dut.sp
VDD vdd 0 {vdd}
.include inc/lines_idle.sp
.param i_dark=100p i_step=50p edge=1u
* recovery windows: fall, step 1 ms later, return 20 ms after the step
.param tf_r10=20m tf_r1=45m t_rise=1m t_hold=20m
* the quiet window: the falls, and the end of the run
.param tf_q=70m t_end=92m
* starting level, final level, fall time, step time and return time of each channel (0 for no step)
.param i0_0=10n i1_0={i_dark} tf_0={tf_r10} ts_0={tf_r10+t_rise} tr_0={tf_r10+t_rise+t_hold}
.param i0_1=10n i1_1={i_dark} tf_1={tf_q} ts_1=0 tr_1=0
.param i0_2=1n i1_2={i_dark} tf_2={tf_q} ts_2=0 tr_2=0
.param i0_3=10n i1_3=1n tf_3={tf_q} ts_3=0 tr_3=0
.param i0_4=1n i1_4={i_dark} tf_4={tf_r1} ts_4={tf_r1+t_rise} tr_4={tf_r1+t_rise+t_hold}
.param i0_5=10n i1_5={i_dark} tf_5={tf_q} ts_5=0 tr_5=0
.param i0_6=1n i1_6={i_dark} tf_6={tf_q} ts_6=0 tr_6=0
.param i0_7=10n i1_7=1n tf_7={tf_q} ts_7=0 tr_7=0
IPH0 a0 0 PWL(0 {i0_0} {tf_0} {i0_0} {tf_0+edge} {i1_0} {ts_0} {i1_0} {ts_0+edge} {i1_0+i_step}
+ {tr_0} {i1_0+i_step} {tr_0+edge} {i1_0})
IPH4 a4 0 PWL(0 {i0_4} {tf_4} {i0_4} {tf_4+edge} {i1_4} {ts_4} {i1_4} {ts_4+edge} {i1_4+i_step}
+ {tr_4} {i1_4+i_step} {tr_4+edge} {i1_4})
IPH1 a1 0 PWL(0 {i0_1} {tf_1} {i0_1} {tf_1+edge} {i1_1})
IPH2 a2 0 PWL(0 {i0_2} {tf_2} {i0_2} {tf_2+edge} {i1_2})
IPH3 a3 0 PWL(0 {i0_3} {tf_3} {i0_3} {tf_3+edge} {i1_3})
IPH5 a5 0 PWL(0 {i0_5} {tf_5} {i0_5} {tf_5+edge} {i1_5})
IPH6 a6 0 PWL(0 {i0_6} {tf_6} {i0_6} {tf_6+edge} {i1_6})
IPH7 a7 0 PWL(0 {i0_7} {tf_7} {i0_7} {tf_7+edge} {i1_7})
* KLU: the sparse solver that factors this column about twice as fast as ngspice's default
.option klu gmin=1e-14 abstol=1e-14 reltol=1e-4
.csparam vdd_set={vdd}
.csparam i_step_set={i_step}
.csparam t_end_set={t_end}
.csparam i0_0={i0_0}
.csparam i1_0={i1_0}
.csparam tf_0={tf_0}
.csparam ts_0={ts_0}
.csparam tr_0={tr_0}
.csparam i0_1={i0_1}
.csparam i1_1={i1_1}
.csparam tf_1={tf_1}
.csparam ts_1={ts_1}
.csparam tr_1={tr_1}
.csparam i0_2={i0_2}
.csparam i1_2={i1_2}
.csparam tf_2={tf_2}
.csparam ts_2={ts_2}
.csparam tr_2={tr_2}
.csparam i0_3={i0_3}
.csparam i1_3={i1_3}
.csparam tf_3={tf_3}
.csparam ts_3={ts_3}
.csparam tr_3={tr_3}
.csparam i0_4={i0_4}
.csparam i1_4={i1_4}
.csparam tf_4={tf_4}
.csparam ts_4={ts_4}
.csparam tr_4={tr_4}
.csparam i0_5={i0_5}
.csparam i1_5={i1_5}
.csparam tf_5={tf_5}
.csparam ts_5={ts_5}
.csparam tr_5={tr_5}
.csparam i0_6={i0_6}
.csparam i1_6={i1_6}
.csparam tf_6={tf_6}
.csparam ts_6={ts_6}
.csparam tr_6={tr_6}
.csparam i0_7={i0_7}
.csparam i1_7={i1_7}
.csparam tf_7={tf_7}
.csparam ts_7={ts_7}
.csparam tr_7={tr_7}
.control
set num_threads=1
echo "$&vdd_set $&i_step_set $&t_end_set" > stim.txt
echo "$&i0_0 $&i1_0 $&tf_0 $&ts_0 $&tr_0" >> stim.txt
echo "$&i0_1 $&i1_1 $&tf_1 $&ts_1 $&tr_1" >> stim.txt
echo "$&i0_2 $&i1_2 $&tf_2 $&ts_2 $&tr_2" >> stim.txt
echo "$&i0_3 $&i1_3 $&tf_3 $&ts_3 $&tr_3" >> stim.txt
echo "$&i0_4 $&i1_4 $&tf_4 $&ts_4 $&tr_4" >> stim.txt
echo "$&i0_5 $&i1_5 $&tf_5 $&ts_5 $&tr_5" >> stim.txt
echo "$&i0_6 $&i1_6 $&tf_6 $&ts_6 $&tr_6" >> stim.txt
echo "$&i0_7 $&i1_7 $&tf_7 $&ts_7 $&tr_7" >> stim.txt
save line flag
+ xk0.xch0.p xk0.xch1.p xk0.xch2.p xk0.xch3.p xk1.xch0.p xk1.xch1.p xk1.xch2.p xk1.xch3.p
+ xk0.xch0.xc.d xk0.xch1.xc.d xk0.xch2.xc.d xk0.xch3.xc.d
+ xk1.xch0.xc.d xk1.xch1.xc.d xk1.xch2.xc.d xk1.xch3.xc.d
+ xk0.xch0.xc.o2 xk0.xch1.xc.o2 xk0.xch2.xc.o2 xk0.xch3.xc.o2
+ xk1.xch0.xc.o2 xk1.xch1.xc.o2 xk1.xch2.xc.o2 xk1.xch3.xc.o2
* at most 50 us between points, as in the step bench: a flag comes 0.2 ms or more after its cause
* and lasts about 1 ms or more
tran 10u $&t_end_set 0 50u
set wr_singlescale
set wr_vecnames
wrdata dark.dat line flag
+ xk0.xch0.p xk0.xch1.p xk0.xch2.p xk0.xch3.p xk1.xch0.p xk1.xch1.p xk1.xch2.p xk1.xch3.p
+ xk0.xch0.xc.d xk0.xch1.xc.d xk0.xch2.xc.d xk0.xch3.xc.d
+ xk1.xch0.xc.d xk1.xch1.xc.d xk1.xch2.xc.d xk1.xch3.xc.d
+ xk0.xch0.xc.o2 xk0.xch1.xc.o2 xk0.xch2.xc.o2 xk0.xch3.xc.o2
+ xk1.xch0.xc.o2 xk1.xch1.xc.o2 xk1.xch2.xc.o2 xk1.xch3.xc.o2
echo "dark.dat and stim.txt written"
.endc
.end

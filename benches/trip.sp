LECTO trip bench: each channel's rest margin of the output stage
* Design review R18, project row trip_margin (at least 0.15 V, 10 mismatch seeds, five corners).
* 100 pA in every channel, no light change, test lines low. D, the comparator's node, rests low; the
* current-starved inverter's output O1 falls when D passes its trip. The bench measures both on each
* channel's own nets:
*   rest_v    D's mean from 20 to 25 ms (after 20 ms of settling); O1 must stay above VDD/2 there;
*   trip_v    from 25 ms a bench current source pushes into D a ramp of 0 to 1 nA over 60 ms
*             (17 pA a ms, every channel at once; no light change): D leaves its rest level once the
*             ramp outgrows what the comparator can take off D at rest, and rises slowly; trip_v is
*             D at the first instant O1 falls through VDD/2 (interpolated);
*   margin_v  trip_v - rest_v (row trip_margin). A channel whose O1 never falls, or is not high
*             throughout the rest window, prints the failing -1 for trip_v and margin_v.
* O1's lag: D still rises (about 0.2 V a ms) while O1 swings down to VDD/2, so trip_v reads a little
* high. With the ramp four times slower (1.25 pA a ms) trip_v fell by under 0.1 mV on the cells of
* commit 7ac177a (MPS on VBP) and by 1.2 to 1.3 mV on those of commit 4566e4d (MPS on P), where four
* times faster raised it 2.7 to 2.9 mV: by that trend the lag error is under 3 mV (tt, schematic, two
* seeds each).
* The current source is ideal (no capacitance at D); it adds only its current. What D needs to pass
* the trip depends on the comparator: about 20 pA on the cells of commit 4566e4d (tt), 85 to 132 pA on
* those of 7ac177a (five corners, ten seeds each), 280 to 300 pA at ff_hot on those of 62314ba, whose
* recovery leg takes the injected current off D by raising P until MNX is off and MPP carries only
* P's floor (the ramp of 300 pA then left 7 of 8 channels short of the trip in some seeds, so it
* rises to 1 nA; its lag error at that slope was not measured separately); the log gives it per
* channel.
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
* the ramp into D: from t_ramp, 0 to i_ramp over t_slope; the run ends when it does
.param t_ramp=25m t_slope=60m i_ramp=1n
ITR0 0 xk0.xch0.xc.d PWL(0 0 {t_ramp} 0 {t_ramp+t_slope} {i_ramp})
ITR1 0 xk0.xch1.xc.d PWL(0 0 {t_ramp} 0 {t_ramp+t_slope} {i_ramp})
ITR2 0 xk0.xch2.xc.d PWL(0 0 {t_ramp} 0 {t_ramp+t_slope} {i_ramp})
ITR3 0 xk0.xch3.xc.d PWL(0 0 {t_ramp} 0 {t_ramp+t_slope} {i_ramp})
ITR4 0 xk1.xch0.xc.d PWL(0 0 {t_ramp} 0 {t_ramp+t_slope} {i_ramp})
ITR5 0 xk1.xch1.xc.d PWL(0 0 {t_ramp} 0 {t_ramp+t_slope} {i_ramp})
ITR6 0 xk1.xch2.xc.d PWL(0 0 {t_ramp} 0 {t_ramp+t_slope} {i_ramp})
ITR7 0 xk1.xch3.xc.d PWL(0 0 {t_ramp} 0 {t_ramp+t_slope} {i_ramp})
* KLU: the sparse solver that factors this column about twice as fast as ngspice's default
.option klu gmin=1e-14 abstol=1e-14 reltol=1e-4
.csparam vdd_set={vdd}
.csparam t_ramp_set={t_ramp}
.csparam t_end_set={t_ramp+t_slope}
.csparam i_ramp_set={i_ramp}
.control
set num_threads=1
echo "$&vdd_set $&t_ramp_set $&t_end_set $&i_ramp_set" > stim.txt
save
+ xk0.xch0.xc.d xk0.xch1.xc.d xk0.xch2.xc.d xk0.xch3.xc.d
+ xk1.xch0.xc.d xk1.xch1.xc.d xk1.xch2.xc.d xk1.xch3.xc.d
+ xk0.xch0.xc.o1 xk0.xch1.xc.o1 xk0.xch2.xc.o1 xk0.xch3.xc.o1
+ xk1.xch0.xc.o1 xk1.xch1.xc.o1 xk1.xch2.xc.o1 xk1.xch3.xc.o1
* at most 20 us between points; the error control cuts them finer while O1 switches
tran 10u $&t_end_set 0 20u
set wr_singlescale
set wr_vecnames
wrdata trip.dat
+ xk0.xch0.xc.d xk0.xch1.xc.d xk0.xch2.xc.d xk0.xch3.xc.d
+ xk1.xch0.xc.d xk1.xch1.xc.d xk1.xch2.xc.d xk1.xch3.xc.d
+ xk0.xch0.xc.o1 xk0.xch1.xc.o1 xk0.xch2.xc.o1 xk0.xch3.xc.o1
+ xk1.xch0.xc.o1 xk1.xch1.xc.o1 xk1.xch2.xc.o1 xk1.xch3.xc.o1
echo "trip.dat and stim.txt written"
.endc
.end

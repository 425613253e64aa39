LECTO supply-step bench: the largest fast VDD rise that raises no flag (design review R14)
* 100 pA in every channel, no light change, test lines low. VDD rises by dv_j in 10 us at
* t_j = 20 ms + j x 25 ms (dv = 10, 20, 30, 50, 70, 100, 120, 150 mV), holds 10 ms, falls back over 5 ms
* (a ramp of at most 30 mV a ms, which a channel follows without an event: a falling supply lowers
* MPP's V_SG, a darker change) and rests 10 ms before the next rise. A step raised a flag when FLAG
* passed half the supply between t_j and t_j + 15 ms (judged only if FLAG stayed low for the 1 ms
* before t_j: otherwise the step counts as flagged). benches/post/supply.py prints each step's
* step_mv and flagged (0 or 1), each channel's peak of D in each window (the log) and
* vdd_step_max_mv, the largest rise that raised no flag with every smaller rise raising none (0 if
* the first did). Project row supply_step, every corner.
* The supply's rise is the harsh case of R14 (+100 mV in 10 us fired every channel there); the
* bench reference IREF is an ideal source, so only the column itself sees the step.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include inc/column_dut.sp
.include inc/lines_idle.sp
VDD vdd 0 PWL(0 {vdd}
+ 20m {vdd} 20.01m {vdd+10m} 30.01m {vdd+10m} 35.01m {vdd}
+ 45m {vdd} 45.01m {vdd+20m} 55.01m {vdd+20m} 60.01m {vdd}
+ 70m {vdd} 70.01m {vdd+30m} 80.01m {vdd+30m} 85.01m {vdd}
+ 95m {vdd} 95.01m {vdd+50m} 105.01m {vdd+50m} 110.01m {vdd}
+ 120m {vdd} 120.01m {vdd+70m} 130.01m {vdd+70m} 135.01m {vdd}
+ 145m {vdd} 145.01m {vdd+100m} 155.01m {vdd+100m} 160.01m {vdd}
+ 170m {vdd} 170.01m {vdd+120m} 180.01m {vdd+120m} 185.01m {vdd}
+ 195m {vdd} 195.01m {vdd+150m} 205.01m {vdd+150m} 210.01m {vdd})
IPH0 a0 0 100p
IPH1 a1 0 100p
IPH2 a2 0 100p
IPH3 a3 0 100p
IPH4 a4 0 100p
IPH5 a5 0 100p
IPH6 a6 0 100p
IPH7 a7 0 100p
* KLU as the step body uses it
.option klu gmin=1e-14 abstol=1e-14 reltol=1e-4
.csparam vdd_set={vdd}
.control
set num_threads=1
echo "$&vdd_set" > stim.txt
save vdd line flag
+ xk0.xch0.xc.d xk0.xch1.xc.d xk0.xch2.xc.d xk0.xch3.xc.d
+ xk1.xch0.xc.d xk1.xch1.xc.d xk1.xch2.xc.d xk1.xch3.xc.d
* at most 50 us between points, as in the step body; the supply's 10 us edges set breakpoints
tran 10u 220m 0 50u
set wr_singlescale
set wr_vecnames
wrdata supply.dat vdd line flag
+ xk0.xch0.xc.d xk0.xch1.xc.d xk0.xch2.xc.d xk0.xch3.xc.d
+ xk1.xch0.xc.d xk1.xch1.xc.d xk1.xch2.xc.d xk1.xch3.xc.d
echo "supply.dat and stim.txt written"
.endc
.end

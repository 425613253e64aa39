LECTO tolerance bench: T_R against the simulator's gmin and abstol
* Row tolerance (tol.tr_shift_pct): channel 0 steps from 100 pA to 150 pA at 2 ms; T_R is measured
* with gmin = abstol = 1e-14 (the benches' setting) and again with both at 1e-15.
* benches/post/tol.py prints the shift in percent. The option line follows reset, which reloads the
* deck's own .option line. The run starts from the DC operating point at 100 pA, so 2 ms before the
* step settle what little the operating point leaves (T_R is about 60 us); 10 ms cost five times as
* long at 1 us steps.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include inc/column_dut.sp
VDD vdd 0 {vdd}
.include inc/lines_idle.sp
IPH0 a0 0 PWL(0 100p 2m 100p 2.001m 150p)
IPH1 a1 0 100p
IPH2 a2 0 100p
IPH3 a3 0 100p
IPH4 a4 0 100p
IPH5 a5 0 100p
IPH6 a6 0 100p
IPH7 a7 0 100p
* KLU: the sparse solver that factors this column about twice as fast as ngspice's default
.option klu gmin=1e-14 abstol=1e-14 reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save a0
tran 1u 3m 0 1u
wrdata tol1.dat a0
reset
option gmin=1e-15 abstol=1e-15
tran 1u 3m 0 1u
wrdata tol2.dat a0
echo "tol1.dat and tol2.dat written"
.endc
.end

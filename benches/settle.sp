LECTO settle bench: a 1.2 nA step on 100 pA settles with at most one undershoot
* Row undershoot (settle.undershoots): every channel steps from 100 pA to 1.3 nA at 5 ms (1 us edge);
* benches/post/settle.py counts, per channel, the excursions of V_A past its final value by more
* than 1% of the change. Two runs: with no extra wire at node A, and with 20 fF of wire at every A
* (bench capacitors CWA_k; the cells carry no wire stand-ins, the extracted core carries its own
* wire): every printed count is judged.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
* cwire: the pixel's wire at node A, beside the bench photodiode's 50 fF
.param cwire=0
.include inc/column_dut.sp
VDD vdd 0 {vdd}
.include inc/lines_idle.sp
IPH0 a0 0 PWL(0 100p 5m 100p 5.001m 1.3n)
IPH1 a1 0 PWL(0 100p 5m 100p 5.001m 1.3n)
IPH2 a2 0 PWL(0 100p 5m 100p 5.001m 1.3n)
IPH3 a3 0 PWL(0 100p 5m 100p 5.001m 1.3n)
IPH4 a4 0 PWL(0 100p 5m 100p 5.001m 1.3n)
IPH5 a5 0 PWL(0 100p 5m 100p 5.001m 1.3n)
IPH6 a6 0 PWL(0 100p 5m 100p 5.001m 1.3n)
IPH7 a7 0 PWL(0 100p 5m 100p 5.001m 1.3n)
CWA0 a0 0 {cwire}
CWA1 a1 0 {cwire}
CWA2 a2 0 {cwire}
CWA3 a3 0 {cwire}
CWA4 a4 0 {cwire}
CWA5 a5 0 {cwire}
CWA6 a6 0 {cwire}
CWA7 a7 0 {cwire}
* KLU: the sparse solver that factors this column about twice as fast as ngspice's default
.option klu gmin=1e-14 abstol=1e-14 reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save a0 a1 a2 a3 a4 a5 a6 a7
tran 1u 12m 0 2u
wrdata settle1.dat a0 a1 a2 a3 a4 a5 a6 a7
alterparam cwire=20f
reset
tran 1u 12m 0 2u
wrdata settle2.dat a0 a1 a2 a3 a4 a5 a6 a7
echo "settle1.dat (no wire) and settle2.dat (20 fF at A) written"
.endc
.end

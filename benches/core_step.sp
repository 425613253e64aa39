LECTO core step bench: a 50 pA step on 100 pA in each channel of one core, LINE on a bench pull-up
* Row core_flag_50p (core_step.flag_ms, signoff/lecto_core.toml): the drawn core alone, with the
* bench photodiodes (current source and 50 fF at each A_k), IREF = 100 nA, the test lines low, and a
* bench pull-up on LINE (550 kohm, the column's value at tt, with 100 fF of wire). Channel k steps from
* 100 pA to 150 pA at 20 ms + k x 30 ms (1 us edge), holds 22 ms and returns. The flag time is from
* the step to LINE below VDD/2, looked for only before the return edge, with LINE above VDD/2 for
* 1 ms before the step, and tied to the stepped channel: its second inverter's output must rise above
* VDD/2 and no other channel's may (benches/post/core_step.py). A missing flag prints 1000 ms.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../cells/lecto_core.spice
XCORE a0 a1 a2 a3 ped c0_0 c1_0 c2_0 c0_1 c1_1 c2_1 c0_2 c1_2 c2_2 c0_3 c1_3 c2_3 iref line vdd 0
+ lecto_core
VDD vdd 0 {vdd}
IREF iref 0 100n
* bench pull-up and wire of the event line
RPU vdd line 550k
CLINE line 0 100f
* bench photodiodes: 50 fF of junction capacitance at each node A
CPD0 a0 0 50f
CPD1 a1 0 50f
CPD2 a2 0 50f
CPD3 a3 0 50f
IPH0 a0 0 PWL(0 100p 20m 100p 20.001m 150p 42m 150p 42.001m 100p)
IPH1 a1 0 PWL(0 100p 50m 100p 50.001m 150p 72m 150p 72.001m 100p)
IPH2 a2 0 PWL(0 100p 80m 100p 80.001m 150p 102m 150p 102.001m 100p)
IPH3 a3 0 PWL(0 100p 110m 100p 110.001m 150p 132m 150p 132.001m 100p)
* test lines low: pedestal off, codes 0
VPED ped 0 0
VC00 c0_0 0 0
VC10 c1_0 0 0
VC20 c2_0 0 0
VC01 c0_1 0 0
VC11 c1_1 0 0
VC21 c2_1 0 0
VC02 c0_2 0 0
VC12 c1_2 0 0
VC22 c2_2 0 0
VC03 c0_3 0 0
VC13 c1_3 0 0
VC23 c2_3 0 0
* KLU: the sparse solver that factors this column about twice as fast as ngspice's default
.option klu gmin=1e-14 abstol=1e-14 reltol=1e-4
.csparam vdd_set={vdd}
.control
set num_threads=1
echo "$&vdd_set" > stim.txt
set wr_singlescale
set wr_vecnames
save a0 a1 a2 a3 line xcore.xch0.xc.o2 xcore.xch1.xc.o2 xcore.xch2.xc.o2 xcore.xch3.xc.o2
+ xcore.xch0.xc.d xcore.xch1.xc.d xcore.xch2.xc.d xcore.xch3.xc.d
tran 10u 140m 0 20u
wrdata core_step.dat a0 a1 a2 a3 line xcore.xch0.xc.o2 xcore.xch1.xc.o2 xcore.xch2.xc.o2 xcore.xch3.xc.o2
+ xcore.xch0.xc.d xcore.xch1.xc.d xcore.xch2.xc.d xcore.xch3.xc.d
echo "core_step.dat written"
.endc
.end

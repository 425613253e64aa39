LECTO headroom bench: DC operating range of the differentiator, 80 pA to 10 nA
* Project bench (design review R4): channel 0's photocurrent at 80 pA, 160 pA, 400 pA, 1 nA, 2 nA,
* 4 nA and 10 nA (operating points; a fine DC sweep needed gmin stepping at every point at fs_hot
* and ran past its time-out). Prints the least V_A (at least 0.25 V), the least V_SD of the tail
* MPB (VDD - V_G), the least V_SG1 (V_G - V_A, at least 0.2 V) and the least follower gain
* dV_G/dV_A (at least 0.97), the gain from a second point 2% higher at each level
* (benches/post/headroom.py).
* Each point must be a converged operating point (design review, the drawn column's lesser notes).
* ngspice's last fallback, the transient op (optran), ends after 10 us and calls that an operating
* point: on these sub-nA nodes it returns the state 10 us after the last start, with no error. It is
* turned off below, so a point that direct iteration, gmin stepping and source stepping cannot solve
* leaves an empty plot and its line in headroom.txt carries the level alone. The post script fails
* the run on such a line, and on any point whose V_G does not fall with the photocurrent as MP2's
* subthreshold slope says (a stale or fallback point), printing the failing -1 for every figure.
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
.option gmin=1e-14 abstol=1e-14 reltol=1e-4
.csparam vdd_set={vdd}
.control
set num_threads=1
* optran off (step size 0); direct iteration, gmin stepping and source stepping on, as by default.
optran 1 1 1 0 10u 0
echo "$&vdd_set" > stim.txt
* Each level and the point 2% above it: I, V_A, V_G appended to headroom.txt for the post script.
foreach lev 80e-12 81.6e-12 160e-12 163.2e-12 400e-12 408e-12 1e-9 1.02e-9 2e-9 2.04e-9 4e-9 4.08e-9 10e-9 10.2e-9
  alter iph0 dc = $lev
  op
  let va = v(a0)
  let vg = v(xk0.xch0.xd.g)
  echo "$lev $&va $&vg" >> headroom.txt
end
echo "headroom.txt written"
.endc
.end

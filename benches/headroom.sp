LECTO headroom bench: DC operating range of the differentiator, 80 pA to 10 nA
* Project bench (design review R4): channel 0's photocurrent swept from 80 pA to 10 nA (DC). Prints
* the least V_A (at least 0.25 V), the least V_SD of the tail MPB (VDD - V_G), the least V_SG1
* (V_G - V_A, at least 0.2 V) and the least follower gain dV_G/dV_A along the sweep (at least 0.97).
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
.csparam vdd={vdd}
.control
set num_threads=1
save a0 xcol.xk0.xch0.xd.g
dc IPH0 80p 10n 10p
let va = v(a0)
let vg = v(xcol.xk0.xch0.xd.g)
let vsd_tail = vdd - vg
let vsg1 = vg - va
let gain = deriv(vg) / deriv(va)
let va_min = vecmin(va)
let vsd_min = vecmin(vsd_tail)
let vsg1_min = vecmin(vsg1)
let gain_min = vecmin(gain)
echo "va_min_v = $&va_min"
echo "vsd_tail_min_v = $&vsd_min"
echo "vsg1_min_v = $&vsg1_min"
echo "follower_gain_min = $&gain_min"
.endc
.end

* LECTO line bench: pull-up, Schmitt trigger and one pull-down on the event line
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/lecto_pullup.spice
.include ../cells/lecto_schmitt.spice

* What it prints (from one transient):
*   vth_high, vth_low, hyst   the Schmitt's thresholds (V) from a slow ramp of IN up and down, on a second
*                             instance with its own supply; hyst = vth_high - vth_low (at least 0.3 V)
*   line_low, line_margin     LINE's minimum during a 200 us pull-down pulse; vth_low - line_low (at least 0.1 V)
*   idle_na                   mean VDD current (nA) while LINE idles, before the pulse: leakage only
*   flag_delay_us             pull-down gate rising through VDD/2 to FLAG rising through VDD/2
*   line_recover_us           pull-down gate falling through VDD/2 to FLAG falling through VDD/2
* The sign-off tool sets vdd, the temperature and the models per corner.

.param vdd=1.8
* trtol=1 (default 7): the default truncation-error control lets the step grow through LINE's 70 ns
* recovery and reads line_recover_us up to 40% short; with trtol=1 it agrees with a 2 ns fixed-step run
.option gmin=1e-15 abstol=1e-15 trtol=1

* Column part: the line as in the column
V1 VDD 0 {vdd}
XPU LINE VDD 0 lecto_pullup
XST LINE FLAG VDD 0 lecto_schmitt
* wire load of the event line
CW LINE 0 100f
* the sequencer's capture input on FLAG
CF FLAG 0 20f
* one channel's pull-down MND as drawn in the comparator, its gate driven rail to rail:
* idle 1 ms, then high for 200 us (10 ns edges)
XMND LINE PDG 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
VPD PDG 0 PWL(0 0 1m 0 1.00001m {vdd} 1.2m {vdd} 1.20001m 0)

* Threshold part: a second Schmitt on its own supply (so that its crossing current stays out of idle_na),
* IN ramped 0 to vdd in 1 ms and back in 1 ms
V2 VDDR 0 {vdd}
VR INR 0 PWL(0 0 0.1m 0 1.1m {vdd} 2.1m 0)
XSR INR OUTR VDDR 0 lecto_schmitt
CR OUTR 0 20f

.save v(LINE) v(FLAG) v(PDG) v(INR) v(OUTR) v(VDD) i(V1)

.control
set num_threads=1
tran 0.5u 2.2m 0 0.5u
let half = v(vdd)[0]/2
* thresholds: rising IN makes OUT fall, falling IN makes OUT rise
meas tran vth_high find v(inr) when v(outr)=half fall=1 > /dev/null
meas tran vth_low find v(inr) when v(outr)=half rise=1 > /dev/null
let hyst = vth_high - vth_low
* line level during the pulse (the 10 ns edge plus a settling margin excluded)
meas tran line_low min v(line) from=1.01m to=1.2m > /dev/null
let line_margin = vth_low - line_low
* idle supply current, well after the start and before the pulse
meas tran idle_a avg i(v1) from=0.2m to=0.95m > /dev/null
let idle_na = -idle_a*1e9
* delays
meas tran t_flag trig v(pdg) val=half rise=1 targ v(flag) val=half rise=1 > /dev/null
meas tran t_recover trig v(pdg) val=half fall=1 targ v(flag) val=half fall=1 > /dev/null
let flag_delay_us = t_flag*1e6
let line_recover_us = t_recover*1e6
echo "vth_high = $&vth_high"
echo "vth_low = $&vth_low"
echo "hyst = $&hyst"
echo "line_low = $&line_low"
echo "line_margin = $&line_margin"
echo "idle_na = $&idle_na"
echo "flag_delay_us = $&flag_delay_us"
echo "line_recover_us = $&line_recover_us"
.endc
.end

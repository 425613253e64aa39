* LECTO line leakage bench: eight idle pull-downs against the pull-up
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/lecto_pullup.spice
.include ../cells/lecto_schmitt.spice

* What it prints:
*   leak_drop_mv   how far the leakage of the column's 8 idle pull-downs (gates at VSS) pulls LINE below
*                  VDD, in mV; the architecture asks under 50 mV at ff_hot (1.98 V, 70 C), the leakiest
*                  nMOS corner. Read from the end of a short transient (a failed operating point would
*                  silently become a transient start).
* The sign-off tool sets vdd, the temperature and the models per corner.

.param vdd=1.8
.option gmin=1e-15 abstol=1e-15

V1 VDD 0 {vdd}
XPU LINE VDD 0 lecto_pullup
XST LINE FLAG VDD 0 lecto_schmitt
* wire load of the event line
CW LINE 0 100f
* the sequencer's capture input on FLAG
CF FLAG 0 20f
* the 8 channels' pull-downs MND as drawn in the comparator, each a separate instance, gates held at VSS
XMND0 LINE 0 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND1 LINE 0 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND2 LINE 0 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND3 LINE 0 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND4 LINE 0 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND5 LINE 0 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND6 LINE 0 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND7 LINE 0 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.save v(LINE) v(VDD)

.control
set num_threads=1
tran 0.1u 20u 0 0.1u
* the difference is taken from the vectors themselves: meas results carry about 7 digits, which would
* round a drop of microvolts on a 2 V line; the last point, after 20 us (200 line time constants)
let drop_mv = (v(vdd) - v(line))*1e3
let leak_drop_mv = drop_mv[length(drop_mv)-1]
echo "leak_drop_mv = $&leak_drop_mv"
.endc
.end

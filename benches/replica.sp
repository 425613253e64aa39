LECTO replica bench: a Monte Carlo of the comparator cell, each draw's margin x - theta
* Project rows replica_draws and replica_margin (design review R19). A run is one signoff sample with
* mismatch on. It holds 50 draws of the comparator cell lecto_comp (the cell's own file, included
* below, so the bench follows the cell), each drawing its own device mismatch, on one bench-side
* lecto_bias (IREF 100 nA; its lines reach the draws through unity buffers, so that their gates neither
* load nor kick it), with LINE on one pull-up (lecto_pullup). A corner's 1,000 draws are 20 samples.
* Each draw has a servo on P and one on D: a hold of the node's rest level (1 mF, tied to the node at
* the operating point) and 10 uS that sink 10 uS x (V - V_hold + shift) from the node. At the operating
* point both carry nothing, so the draw rests as its own devices put it. The measured quantity is the
* D servo's current, held at the end of each phase by a track-and-hold (in nA as volts):
*   rest (to 0.1 ms)     nothing moves: about 0 (the post checks it, against 1% of the copy's current)
*   1 (0.6 to 0.95 ms)   P dP under its rest, D held at rest: the servo takes the copy's rise while the
*                        clamp and MNT's sink stay as they were: I_1 = x I_copy
*   U (1.0 to 1.35 ms)   P 0.3 V over its rest: the copy (the pMOS from VDD on P into D) is off, and the
*                        servo supplies its rest current: I_U = -I_copy
*   L (1.4 to 1.7 ms)    D 0.2 V over its rest (under the starved inverter's trip at every corner), P at
*                        rest: the clamp, a follower onto D, is off, and the servo takes its place:
*                        I_L = -(I_MNT - I_copy), MNT's sink at D lifted
* theta = I_L / I_U, the clamp's current over the copy's at rest as the theta bench defines it
* (Kirchhoff at D), on the draw's own devices, with MNT's sink read at D lifted 0.2 V: its cascode
* saturates there and the sink rises by about 3% of theta (a scratch run at tt, ten draws against
* their own device currents at rest: theta 2.7% over the devices' ratio, the copy's current within
* 0.15%). That lifted sink is what the copy must exceed to take D to the trip, so theta reads a little
* high, never low. Were the lift to cross the starved inverter's trip, only the output stage would
* switch: nothing of it draws current from D. x = -I_1 / I_U, the draw's copy gain for the corner's
* step.
* dP, the corner's step at P: a drive channel (lecto_cmdiff and the comparator cell, a 50 fF photodiode,
* on a lecto_bias of its own, so that its event does not move the draws' bias) steps from 100 pA to
* 150 pA at 0.1 ms (1 us edge), as in the pnode bench, and a peak hold keeps the largest fall of its P
* under its held rest level (about 11 mV at tt); phase 1 applies it from 0.6 ms. The drive
* channel draws its own mismatch too: dP is a logarithmic step through a capacitive divider, which
* device offsets hardly move. The post checks that the peak had passed when phase 1 began.
* benches/post/replica.py prints draws, dp_mv, x_mean, theta_mean, theta_sigma, theta_max, margin_min
* (the least x - theta) and margin_sigma: margin_min over the standard deviation of x - theta over the
* run's draws, the weakest draw's distance from a miss in sigma. With 50 draws that standard deviation
* is known to about 10%.
* Written data: replica.raw, ngspice's ASCII raw file of every node over the last 10 us.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../cells/lecto_comp.spice
.include ../cells/lecto_cmdiff.spice
.include ../cells/lecto_bias.spice
VDD vdd 0 {vdd}
XB iref vbp vbn vbc vbi vdd 0 lecto_bias
IREF iref 0 100n
XPU line vdd 0 lecto_pullup
CLINE line 0 100f
* The draws' bias lines: unity buffers of the bias's own.
EBN bn 0 vbn 0 1
EBC bc 0 vbc 0 1
EBP bp 0 vbp 0 1
* The drive channel, on a lecto_bias of its own (its event must not move the draws' bias): 100 pA, a
* 50 pA step at 0.1 ms (1 us edge), as in the pnode bench.
XBD irefd vbpd vbnd vbcd vbid vdd 0 lecto_bias
IREFD irefd 0 100n
XD a pd vbpd vdd 0 lecto_cmdiff
XCD pd vbnd vbcd vbpd line vdd 0 lecto_comp
CPD a 0 50f
IPH a 0 PWL(0 100p 0.1m 100p 0.101m 150p)
* Holds of the operating point: 1 mS (1 mS/V x en) ties each hold's 1 mF to its node from the
* operating point to 5 us, then nothing (en falls to 0 by 6 us): the cap keeps the node's rest level.
* (Smooth conductances, not ngspice switches, which cost about 23 Newton iterations a time point.)
* The drive's P rest level is held so; the peak hold keeps the largest fall of P under it: dp rises at
* 1 mA/V into 1 nF (1 us) while the fall exceeds it, never falls (1 Tohm to ground), and is on from
* 20 us (pen); until then 1 mS ties it to 0 V, so that the operating point sees neither a kink nor a
* floating node.
VEN en 0 PWL(0 1 5u 1 6u 0)
VPEN pen 0 PWL(0 0 20u 0 21u 1)
BHPD pd hpd I = 1m*v(en)*(v(pd) - v(hpd))
CHPD hpd 0 1m
BPK 0 dp I = 1m*v(pen)*max(0, v(hpd) - v(pd) - v(dp)) - 1m*(1 - v(pen))*v(dp)
CPK dp 0 1n
RPK dp 0 1T
* the drive's fall when phase 1 begins (0.6 ms), for the post's check that its peak has passed
EFALL fall 0 hpd pd 1
BFALL fall fall1 I = 1m*v(wf)*(v(fall) - v(fall1))
CFALL fall1 0 1p
VWF wf 0 PWL(0 1 0.6m 1 0.6001m 0)
* Phases (50 us ramps): P down dP (1), P up 0.3 V (U), D up 0.2 V (L).
VK1 k1 0 PWL(0 0 0.6m 0 0.65m 1 0.9m 1 0.95m 0)
VKU ku 0 PWL(0 0 1m 0 1.05m 1 1.3m 1 1.35m 0)
VKL kl 0 PWL(0 0 1.4m 0 1.45m 1)
* The shifts the servos add: P's (sp, P down by sp) and D's (sd, D down by sd).
BSP sp 0 V = v(dp)*v(k1) - 0.3*v(ku)
BSD sd 0 V = -0.2*v(kl)
* Track windows: each track-and-hold follows its input at 1 mS into 1 pF (1 ns) from the operating
* point and holds from the end of its phase: rest at 0.1 ms, 1 at 0.9 ms, U at 1.3 ms, L at 1.7 ms.
VW0 w0 0 PWL(0 1 0.1m 1 0.1001m 0)
VW1 w1 0 PWL(0 1 0.9m 1 0.9001m 0)
VWU wu 0 PWL(0 1 1.3m 1 1.3001m 0)
VWL wl 0 PWL(0 1 1.7m 1 1.7001m 0)
* One draw: the comparator cell, the holds of its P and D rest levels, the servos, and the
* track-and-holds of the D servo's current, 10 uS x (V(D) - V(hd) + V(sd)), in nA as volts. (Read
* through an ammeter and a CCVS of 1e9 it cost about 20 Newton iterations a time point, against 3.)
.subckt replica_draw bn bc bp line vdd sp sd en w0 w1 wu wl
XC p bn bc bp line vdd 0 lecto_comp
BHP p hp I = 1m*v(en)*(v(p) - v(hp))
CHP hp 0 1m
GP1 p 0 p hp 10u
GP2 p 0 sp 0 10u
BHD xc.d hd I = 1m*v(en)*(v(xc.d) - v(hd))
CHD hd 0 1m
GD1 xc.d 0 xc.d hd 10u
GD2 xc.d 0 sd 0 10u
B0 0 s0 I = 1m*v(w0)*(1e4*(v(xc.d) - v(hd) + v(sd)) - v(s0))
CS0 s0 0 1p
B1 0 s1 I = 1m*v(w1)*(1e4*(v(xc.d) - v(hd) + v(sd)) - v(s1))
CS1 s1 0 1p
BU 0 su I = 1m*v(wu)*(1e4*(v(xc.d) - v(hd) + v(sd)) - v(su))
CSU su 0 1p
BL 0 sl I = 1m*v(wl)*(1e4*(v(xc.d) - v(hd) + v(sd)) - v(sl))
CSL sl 0 1p
.ends replica_draw
.subckt replica_ten bn bc bp line vdd sp sd en w0 w1 wu wl
XU0 bn bc bp line vdd sp sd en w0 w1 wu wl replica_draw
XU1 bn bc bp line vdd sp sd en w0 w1 wu wl replica_draw
XU2 bn bc bp line vdd sp sd en w0 w1 wu wl replica_draw
XU3 bn bc bp line vdd sp sd en w0 w1 wu wl replica_draw
XU4 bn bc bp line vdd sp sd en w0 w1 wu wl replica_draw
XU5 bn bc bp line vdd sp sd en w0 w1 wu wl replica_draw
XU6 bn bc bp line vdd sp sd en w0 w1 wu wl replica_draw
XU7 bn bc bp line vdd sp sd en w0 w1 wu wl replica_draw
XU8 bn bc bp line vdd sp sd en w0 w1 wu wl replica_draw
XU9 bn bc bp line vdd sp sd en w0 w1 wu wl replica_draw
.ends replica_ten
* The draws: ten a line. 50 a run: each draw holds 38 devices, and each device about 0.8 MB of the
* kit's binned models in ngspice (a run of 100 draws took 3.2 GB), so that eight runs side by side
* stay under 13 GB; a corner's 1,000 draws are 20 samples (the row's samples = 20).
XR0 bn bc bp line vdd sp sd en w0 w1 wu wl replica_ten
XR1 bn bc bp line vdd sp sd en w0 w1 wu wl replica_ten
XR2 bn bc bp line vdd sp sd en w0 w1 wu wl replica_ten
XR3 bn bc bp line vdd sp sd en w0 w1 wu wl replica_ten
XR4 bn bc bp line vdd sp sd en w0 w1 wu wl replica_ten
* rshunt: 10 Tohm from every node to ground (0.1 pA at 1 V, 0.1% of the copy's current at Q and M), so
* that the first Newton steps from 0 V find no floating node: without it the operating point of a
* hundred draws failed in one sample of two (ngspice's transient fallback left both biases off, and
* starting guesses on the bias lines did not help); with it, dynamic gmin stepping converges.
.option rshunt=1e13
.option klu gmin=1e-14 abstol=1e-14 reltol=1e-4
.control
set num_threads=1
set filetype=ascii
* every node over the last 10 us, where each hold keeps its phase's current
tran 5u 1.72m 1.71m 10u
write replica.raw
echo "replica.raw written"
.endc
.end

* lecto_comp: per-channel current comparator of LECTO.
*
* Ports
*   P     return plate of the channel's integrating capacitor
*   VBN   gate line of the nMOS units (nfet_01v8 W=1 L=20, 100 pA each at tt)
*   VBC   cascode and clamp gate line (0.53 to 0.65 V over the corners)
*   VBP   the differentiator tails' pMOS gate line (pfet_01v8 W=2 L=2 carries 100 nA on it)
*   LINE  wired-OR event line (pulled low on an event)
*   VDD VSS
*
* MPP holds P with a standing current I_P (about 0.29 nA). The copy MPM, two MPP-size units, gives
* D twice MPP's current against MNT (7 units, 0.7 nA); the rest clamp MCL supplies the difference.
* A brighter step pulls P down, the copy exceeds MNT's sink and D rises: the charge packet D gets is
* twice what one unit gave (design review R19), so C stays 6 pF with a wider margin.
*
* P's sink is split (design review R16): a floor of two units MNP (about 225 pA) and a recovery leg
* that closes a loop around the clamp. MCL draws its current through the diode MPF; MPG1..3 copy it
* (about x3.3 with their V_SD) into H against the knee sink MNR (three units, 300 pA); the rest
* flows in the diode MNH, and MNX takes as much from P (about 60 pA at rest). The loop (gain about 7)
* holds the clamp's current, so theta = I_MCL / I_MPM (0.21 to 0.23 over the corners) is set by unit
* counts and the MPF/MPG ratio, not by the MPP/MPM pair (half of theta's old spread). After a
* darkening, P rises, the copy falls, MCL takes up to MNT's 0.7 nA and MNX pulls about 2 nA from P:
* P is back at rest within about 0.7 ms (it took 25 ms on 80 pA alone). A brightening turns MCL off,
* so the leg lets go (MNX to zero) and only the floor stays on P: the leg never pulls P below rest.
* Why these currents: the leg must pull about 2 nA in the dark, which sets its loop's crossover near
* 6 krad/s, and its inner nodes F, H and D carry 25 to 35 fF of drawn wiring: with 20 pA units and a
* loop gain of 18 they were poles near that crossover, the loop rang and the extracted core flagged a
* darkening at ff_hot; at 100 pA units and a gain of 4 P's rest current (0.4 nA) made its high-pass
* fast and the code-1 packet short. Seven MNT units and a gain of 7 sit between (failure notes).
* The output stage does not follow P (design review R17): the starved inverter's source MPS sits on
* VBP. D rests at VBC - V_GS(MCL), 0.15 to 0.19 V, and the starved inverter trips at 0.44 to 0.57 V
* (DC sweep of MNI against MPS on the bias's VBP, five corners): about 0.3 V apart (R18).
*
.subckt lecto_comp P VBN VBC VBP LINE VDD VSS
* MPP, upper device of the diode on P: 60 um2 for about 2% sigma; its gate area is most of C_P. W=20
* L=3, not W=6 L=10: the same area, but a shorter L lowers the diode's slope factor n_p (1.34 at L=3,
* tt, with MPPC), and the copy gain x = r^(alpha n2/n_p) - 1 of a 50 pA step rises with it.
XMPP Q P VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=3 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* MPPC, lower device of the diode (self-cascode, gate on P): W/L = 8 against MPP's 6.7 and a lower
* threshold at L = 0.5, so MPP keeps V_SD = 56 to 84 mV over the corners and MPPC takes the rest.
XMPPC P P Q VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MPM1, MPM2: the copy, two units of MPP's size and orientation (m = 2): twice the packet into D.
XMPM1 M P VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=3 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPM2 M P VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=3 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* MPC1, MPC2: twins of MPPC (gate on P), one over each copy unit: M sits where Q does, so each copy
* unit sees MPP's V_SD, and D's swing does not reach M or P.
XMPC1 D P M VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC2 D P M VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MNC, nMOS cascode of MNT (gate on VBC): holds N near VBC - V_GS as D rises in an event.
XMNC D VBC N VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* MNT: 7 units (W=1 L=20, 100 pA each at tt, separate instances for separate mismatch draws), the
* copy's sink. W=1, not 0.42: the kit's ss section has no solution for a 0.42/20 nfet at V_DS under
* about 0.05 V.
XMNT1 N VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT2 N VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT3 N VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT4 N VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT5 N VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT6 N VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT7 N VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MNP: P's floor, 2 units (about 225 pA: at V_DS = V_P they carry 12% more than MNT's units), most
* of P's standing current: when the leg lets go in an event, P keeps this sink, and the packet keeps
* its length. With 3 floor units against 10 MNT units D peaked 0.2 V lower at every corner (scratch
* runs, drawn wiring on F, H and D); with no floor at all, 0.59 against 1.04 V at tt. No cascode: MNP
* is not in theta.
XMNP1 P VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNP2 P VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MCL, rest clamp of D: an nMOS follower on VBC (W=0.5 L=20: a weak device, so D rests low). It
* supplies D's share MNT - MPM (about 125 pA at rest, 0.7 nA in the dark) through the diode MPF.
XMCL F VBC D VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* MPF, diode of the recovery leg, and MPG1..3, its copies into H: W ratio 6/3.2, and MPG's larger
* V_SD (about 1.5 V against MPF's 0.5 V) adds to it (channel-length modulation at L=4). W=2 and 3.2,
* L=4: their ratio sets theta (at W=1 L=2 its mismatch gave theta a relative sigma of 0.16, 10 seeds,
* tt, extracted, signoff sim); F carries the clamp's 125 pA, a pole near 15 us with its wiring.
XMPF F F VDD VDD sky130_fd_pr__pfet_01v8 W=3.2 L=4 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XMPG1 H F VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPG2 H F VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPG3 H F VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MNR: the knee sink at H, three units (300 pA): with k2 it sets the clamp's rest current, hence theta.
XMNR1 H VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR2 H VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR3 H VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MNH, the leg's nMOS diode, and MNX, its copy (k3 = 1), the pull-down on P: about 60 pA at rest,
* about 2 nA in the dark. W=0.5 L=2: H carries MNX's own current, a pole near 15 us.
XMNH H H VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNX1 P H VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* MNI, input of the current-starved inverter: W=0.42 L=2 against MPS's few nA puts the trip at 0.44
* (ff_hot) to 0.57 V (ss_cold) (DC sweep against the bias's VBP); at L=1 it was 0.39 to 0.53 V, 0.13 V
* over D's rest at ff_hot; at L=4 (0.47 to 0.60 V) the drawn core's D peaked at the trip at tt.
XMNI O1 D VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* MPS, the starving source, on VBP (W=0.5 L=8 against the tails' W=2 L=2 at 100 nA: a few nA). It no
* longer follows P, so a darkening that lifts P leaves the inverter's pull-up on (design review R17).
* Current flows only while D is high.
XMPS O1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Second inverter: restores a full swing for MND's gate; it conducts only during O1's slow edges.
XMPI O2 O1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNO O2 O1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* MND, the wired-OR pull-down: driven rail to rail, it sinks the pull-up's few uA with LINE near 0.1 V.
XMND LINE O2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lecto_comp

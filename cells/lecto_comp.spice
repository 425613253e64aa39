* lecto_comp: per-channel current comparator of LECTO.
*
* Ports
*   P     return plate of the channel's integrating capacitor
*   VBN   gate line of the nMOS units (nfet_01v8 W=1 L=20, 20 pA each at tt)
*   VBC   cascode and clamp gate line (0.53 to 0.65 V over the corners)
*   LINE  wired-OR event line (pulled low on an event)
*   VDD VSS
*
* MPP holds P with a standing current I_p from MNP (4 units). MPM copies MPP 1:1 into D against
* MNT (5 units, I_p + I_th, theta = 1/4). Static light puts no current through C, so D rests low;
* a brighter step pulls P down and MPM's copy exceeds MNT's sink: D rises.
* Threshold by unit counts (design review R11): each side of each pair sits at the same drain
* voltage. MNP's units sit under the cascode MNPC on VBC, as MNT's sit under MNC, so both groups see
* VBC - V_GS (NP 0.23 to 0.28 V, N 0.20 to 0.24 V). MPP and MPM are self-cascoded the same way:
* MPP over MPPC and MPM over MPC, all four gates on P, so M sits where Q does (VDD - 56 to 85 mV)
* whatever D does. The real theta, MCL's current over MPM's at rest, is 0.243 to 0.245 over the
* five corners (scratch operating points); it was 0.10 to 0.20 with MNP at V_DS = V_P and MPM's
* drain held by a cascode on VBC.
* The clamp MCL holds D's rest level (0.21 to 0.26 V) by supplying the difference I_th, so MNT rests
* saturated: left to fall to 40 mV, D dragged N and the MNT units in triode with it (about 40 fF),
* and a weak step's charge packet did not lift it to the trip. D drives a current-starved inverter
* (trip 0.39 to 0.50 V, no static current while D rests), an inverter, and the pull-down MND on LINE.
*
.subckt lecto_comp P VBN VBC LINE VDD VSS
* MPP, upper device of the diode on P: 60 um2 for about 2% sigma against MPM; its gate area is most
* of C_P (twice the area cost 10 degrees of phase margin at 10 nA: 62 to 52). W=20 L=3, not W=12
* L=5 or W=6 L=10: same area (Pelgrom), but a shorter L lowers the diode's slope factor n_p (1.56 at
* L=10, 1.41 at L=5, 1.34 at L=3, tt, with MPPC; scratch operating points), and the copy gain
* x = r^(alpha n2/n_p) - 1 of a 50 pA step rises with it: code 1 of the injector missed in 10 of 80
* channel trials over ten seeds, against 25 at L=5 (CI run of commit 61bc2fa; scratch runs of commit
* a1ac0b5). The drawn pair's ring carries its n-taps (LU.3).
XMPP Q P VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=3 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* MPPC, lower device of the diode (self-cascode, gate on P): W/L = 8 against MPP's 6.7 and a lower
* threshold at L = 0.5, so MPP keeps V_SD = 56 to 84 mV over the corners (the diode alone at 80 pA)
* and MPPC takes the rest; at L = 1 it added its own slope to the diode's (n_p 1.38 against 1.32).
XMPPC P P Q VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MPM, 1:1 copy of MPP, same size and orientation.
XMPM M P VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=3 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* MPC, twin of MPPC (gate on P): holds M at Q's level, so MPM copies MPP at the same V_SD, and D's
* swing does not reach M or P. Its drain is on D, its gate on P: 2 um2, kept small.
XMPC D P M VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MNC, nMOS cascode of MNT (gate on VBC): at rest it is in triode (V_DS 18 to 23 mV; N rests at
* 0.20 to 0.24 V, 20 mV under D); as D rises in an event it saturates and holds N near VBC - V_GS.
XMNC D VBC N VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* MNPC, nMOS cascode of MNP (gate on VBC, twin of MNC): MNP's units sit at NP = VBC - V_GS, near MNT's
* N, instead of at V_P (0.8 to 1.4 V), where each carried 11% more than an MNT unit at tt.
XMNPC P VBC NP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* MNP: 4 separate units (W=1 L=20, 20 pA each, about 3% sigma each) set I_p = 80 pA on P.
* MNT: 5 units of the same kind sink I_p + I_th from N: theta = I_th/I_p = 1/4. The plan's 8 and 9
* units (theta = 1/8) missed at one seed in ten: the rest balance's sigma is near 0.045 in theta
* (the MPP/MPM pair is most of it), so 5 sigma needs theta near 1/4; the weakest tested step (x near
* 0.7) clears theta + 3 sigma. W=1 (not 0.42): the kit's ss section has no solution for a 0.42/20
* nfet at V_DS under about 0.05 V.
XMNP1 NP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNP2 NP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNP3 NP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNP4 NP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT1 N VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT2 N VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT3 N VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT4 N VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT5 N VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MCL, rest clamp of D: an nMOS follower from VDD, gate on VBC. At rest it supplies I_th (20 pA) with
* D near VBC - V_GS (0.21 to 0.26 V over the corners), which keeps the MNT units saturated and D's node
* small. In an event it turns itself off once MPM's copy exceeds MNT's sink (D up by a few n U_T).
* W=0.5 L=20: a weak device, so D rests well under the trip; W at least 0.44 for the kit's ss section.
XMCL VDD VBC D VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* MNI, input of the current-starved inverter: small gate (C_D under 3 fF); W/L = 0.42 sinks MPS's
* current (O1 at VDD/2, P at rest) at the trip of D. At 53 to 125 I_p from MPS the trip was 0.39 to
* 0.50 V; MPS now gives 21 to 40 I_p, which lowers it by about n U_T ln 2.9 (about 40 mV, estimated,
* not yet re-measured on the column), nearer D's rest level (less charge per flag). MNI's current
* at D's rest level (0.88 nA at ff_hot) stays under MPS's 3 nA there.
XMNI O1 D VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* MPS, the starving source: a copy of MPP (gate on P), W/L = 32 against MPP's 6.7 and a lower
* threshold at L = 0.5: saturated, it supplies 21 to 40 x I_p (30 at tt; device bench, P's diode at
* 80 pA). It tracks I_p, so the trip point moves only n U_T ln(x) (about 11 mV) as P falls in an
* event; current flows only while D is high. Its 8 um2 gate adds a few fF to C_P.
XMPS O1 P VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Second inverter: restores a full swing for MND's gate; it conducts only during O1's slow edges.
XMPI O2 O1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNO O2 O1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* MND, the wired-OR pull-down: driven rail to rail, it sinks the pull-up's few uA with LINE near 0.1 V.
XMND LINE O2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lecto_comp

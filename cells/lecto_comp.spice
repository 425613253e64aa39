* lecto_comp: per-channel current comparator of LECTO.
*
* Ports
*   P     return plate of the channel's integrating capacitor
*   VBN   gate line of the nMOS units (nfet_01v8 W=1 L=20, 20 pA each at tt)
*   VBC   cascode gate line (about 0.65 V)
*   LINE  wired-OR event line (pulled low on an event)
*   VDD VSS
*
* MPP holds P with a standing current I_p from MNP (4 units). MPM copies MPP 1:1 into D against
* MNT (5 units, I_p + I_th, theta = 1/4). Static light puts no current through C, so D rests low;
* a brighter step pulls P down and MPM's copy exceeds MNT's sink: D rises. Cascodes keep D's swing
* off MPM's drain and MNT's drain. The clamp MCL holds D's rest level near 0.25 V by supplying the
* difference I_th, so MNT rests saturated: left to fall to 40 mV, D dragged N and the MNT units in
* triode with it (about 40 fF), and a weak step's charge packet did not lift it to the trip. D drives
* a current-starved inverter (trip near 0.38 V, no static current while D rests), an inverter, and
* the pull-down MND on LINE.
*
.subckt lecto_comp P VBN VBC LINE VDD VSS
* MPP, diode on P: 60 um2 (W=6 L=10) for about 2% sigma against MPM; its gate area is most of C_P.
XMPP P P VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=10 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* MPM, 1:1 copy of MPP, same size and orientation.
XMPM M P VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=10 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* MPC, pMOS cascode of MPM (gate on VBC): holds M near VBC + V_SG, so D's swing does not reach P.
XMPC D VBC M VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MNC, nMOS cascode of MNT (gate on VBC): its source N stays near VBC - V_GS (0.3 V) whatever D does.
XMNC D VBC N VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* MNP: 4 separate units (W=1 L=20, 20 pA each, about 2.6% sigma each) set I_p = 80 pA on P.
* MNT: 5 units of the same kind sink I_p + I_th from N: theta = I_th/I_p = 1/4. The plan's 8 and 9
* units (theta = 1/8) missed at one seed in ten: the rest balance's sigma is near 5% (MPP/MPM pair
* included), so 3 sigma needs theta near 1/4; the weakest tested step (x near 0.7) clears theta +
* 3 sigma. W=1 (not 0.42): the kit's ss section has no solution for a 0.42/20 nfet at V_DS under
* about 0.05 V, and MNT sits near U_T ln 5 = 42 mV at rest.
XMNP1 P VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNP2 P VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNP3 P VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNP4 P VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT1 N VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT2 N VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT3 N VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT4 N VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT5 N VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MCL, rest clamp of D: an nMOS follower from VDD, gate on VBC. At rest it supplies I_th (20 pA) with
* D near VBC - V_GS (0.23 to 0.29 V over the corners), which keeps MNC and MNT saturated and D's node
* small. In an event it turns itself off once MPM's copy exceeds MNT's sink (D up by a few n U_T).
* W=0.5 L=20: a weak device, so D rests well under the trip; W at least 0.44 for the kit's ss section.
XMCL VDD VBC D VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* MNI, input of the current-starved inverter: small gate (C_D under 3 fF); W/L = 0.42 sinks MPS's
* 1 nA at V_GS near 0.38 V, which is the trip point of D, about 0.12 V above D's rest level.
XMNI O1 D VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* MPS, the starving source: a copy of MPP (gate on P), W/L = 8 against MPP's 0.6, so about 13 x I_p.
* It tracks I_p, so the trip point moves only n U_T ln(x) (about 11 mV) as P falls in an event;
* current flows only while D is high. Its 2 um2 gate adds a few fF to C_P.
XMPS O1 P VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Second inverter: restores a full swing for MND's gate; it conducts only during O1's slow edges.
XMPI O2 O1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNO O2 O1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* MND, the wired-OR pull-down: driven rail to rail, it sinks the pull-up's few uA with LINE near 0.1 V.
XMND LINE O2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lecto_comp

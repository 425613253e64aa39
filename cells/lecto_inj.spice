* lecto_inj: per-channel 3-bit test injector on a switched pedestal, steered unit currents.
*
* Ports
*   A     node A of the channel (0.4 to 1.2 V): the injector sinks its current from A, like light.
*   PED   pedestal enable (0 or VDD): 2 units, 100 pA.
*   C0 C1 C2  code bits (0 or VDD): 1, 2 and 4 units, 50, 100 and 200 pA.
*   VBI   gate line of the units from lecto_bias (a unit there carries 50 pA).
*   VDD, VSS supply.
*
* Reasoning
*   Nine separate unit devices nfet_01v8 W=0.5 L=20 (pedestal 2, C0 1, C1 2, C2 4), gates on VBI,
*   sources at VSS: they mirror the 16-unit reference in lecto_bias 1:1 in units and are never
*   switched, so their gate, source and bulk never move and VBI takes no charge at a code edge.
*   W=0.5, not 0.42: in the kit's ss section an nfet_01v8 of W=0.42 and L above about 19.4 has no
*   solution for |V_DS| under about 0.05 V, and this block's operating point at ss did not converge.
*   Each group's drain node d_x is steered by a pair of nMOS cascode switches: MA_x to A while its
*   line is high, MD_x to VDD while it is low. The switch gates swing only between VSS and vh
*   (0.47 to 0.83 V over the corners), so the switch that is on is saturated and holds d_x at
*   vh - V_GS, 0.2 to 0.35 V, within 10 mV in both states: the units stay saturated at one V_DS,
*   the current does not depend on V_A (0.4 to 1.2 V), and only the switch's gate overlap reaches
*   A, 0.9 to 1.4 mV on 70 fF per edge.
*   Why not switch the unit sources: in the kit's BSIM4 charge model a W=0.42..0.5, L=20 unit at
*   50 pA holds about 3 fC of channel charge (noff, voffcv), so turning units on or off kicks A by
*   about 15 mV per unit and VBI by mV; and a floating source node draws its junction and switch
*   leakage through the units, 3 to 8 pA at ff, 70 C.
*   vh: a replica (one unit on VBI, a pMOS mirror, a switch-type diode on a unit-type diode) sets
*   vh = V_GS(unit) + V_GS(switch) at 50 pA, so d_x tracks VBI over corners. Static current about
*   100 pA; idle groups draw their unit current (up to 450 pA) from VDD through MD_x.
*   Current at A with PED low and codes 0: the four MA drain junctions only, 0.3 pA at ff, 70 C.
*
.subckt lecto_inj A PED C0 C1 C2 VBI VDD VSS
*
* --- pedestal: 2 units, 100 pA, steered by PED ---
* unit 1 of 2: the LSB device (W=0.5 L=20), 50 pA from VBI, drain on d_ped
XMU_ped1 d_ped VBI VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* unit 2 of 2: the LSB device (W=0.5 L=20), 50 pA from VBI, drain on d_ped
XMU_ped2 d_ped VBI VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cascode switch to A: W=0.42 L=0.5, least gate overlap at A with little DIBL between A and VDD
XMA_ped A gon_ped d_ped VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cascode switch to VDD: the twin of MA_ped, so d_ped stays put when the current changes path
XMD_ped VDD goff_ped d_ped VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* input inverter, minimum size: PED to its complement cb_ped
XMIP_ped cb_ped PED VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* input inverter nMOS, minimum size
XMIN_ped cb_ped PED VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* passes vh to gon_ped when PED is high; L=1 keeps its off leakage from vh small
XMPA_ped gon_ped PED vh VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pulls gon_ped to VSS when PED is low
XMQA_ped gon_ped cb_ped VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* passes vh to goff_ped when PED is low
XMPB_ped goff_ped cb_ped vh VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pulls goff_ped to VSS when PED is high
XMQB_ped goff_ped PED VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*
* --- code bit 0: 1 unit, 50 pA, steered by C0 ---
* unit 1 of 1: the LSB device (W=0.5 L=20), 50 pA from VBI, drain on d_c0
XMU_c01 d_c0 VBI VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cascode switch to A: W=0.42 L=0.5, least gate overlap at A with little DIBL between A and VDD
XMA_c0 A gon_c0 d_c0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cascode switch to VDD: the twin of MA_c0, so d_c0 stays put when the current changes path
XMD_c0 VDD goff_c0 d_c0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* input inverter, minimum size: C0 to its complement cb_c0
XMIP_c0 cb_c0 C0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* input inverter nMOS, minimum size
XMIN_c0 cb_c0 C0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* passes vh to gon_c0 when C0 is high; L=1 keeps its off leakage from vh small
XMPA_c0 gon_c0 C0 vh VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pulls gon_c0 to VSS when C0 is low
XMQA_c0 gon_c0 cb_c0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* passes vh to goff_c0 when C0 is low
XMPB_c0 goff_c0 cb_c0 vh VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pulls goff_c0 to VSS when C0 is high
XMQB_c0 goff_c0 C0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*
* --- code bit 1: 2 units, 100 pA, steered by C1 ---
* unit 1 of 2: the LSB device (W=0.5 L=20), 50 pA from VBI, drain on d_c1
XMU_c11 d_c1 VBI VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* unit 2 of 2: the LSB device (W=0.5 L=20), 50 pA from VBI, drain on d_c1
XMU_c12 d_c1 VBI VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cascode switch to A: W=0.42 L=0.5, least gate overlap at A with little DIBL between A and VDD
XMA_c1 A gon_c1 d_c1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cascode switch to VDD: the twin of MA_c1, so d_c1 stays put when the current changes path
XMD_c1 VDD goff_c1 d_c1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* input inverter, minimum size: C1 to its complement cb_c1
XMIP_c1 cb_c1 C1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* input inverter nMOS, minimum size
XMIN_c1 cb_c1 C1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* passes vh to gon_c1 when C1 is high; L=1 keeps its off leakage from vh small
XMPA_c1 gon_c1 C1 vh VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pulls gon_c1 to VSS when C1 is low
XMQA_c1 gon_c1 cb_c1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* passes vh to goff_c1 when C1 is low
XMPB_c1 goff_c1 cb_c1 vh VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pulls goff_c1 to VSS when C1 is high
XMQB_c1 goff_c1 C1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*
* --- code bit 2: 4 units, 200 pA, steered by C2 ---
* unit 1 of 4: the LSB device (W=0.5 L=20), 50 pA from VBI, drain on d_c2
XMU_c21 d_c2 VBI VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* unit 2 of 4: the LSB device (W=0.5 L=20), 50 pA from VBI, drain on d_c2
XMU_c22 d_c2 VBI VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* unit 3 of 4: the LSB device (W=0.5 L=20), 50 pA from VBI, drain on d_c2
XMU_c23 d_c2 VBI VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* unit 4 of 4: the LSB device (W=0.5 L=20), 50 pA from VBI, drain on d_c2
XMU_c24 d_c2 VBI VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cascode switch to A: W=0.42 L=0.5, least gate overlap at A with little DIBL between A and VDD
XMA_c2 A gon_c2 d_c2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cascode switch to VDD: the twin of MA_c2, so d_c2 stays put when the current changes path
XMD_c2 VDD goff_c2 d_c2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* input inverter, minimum size: C2 to its complement cb_c2
XMIP_c2 cb_c2 C2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* input inverter nMOS, minimum size
XMIN_c2 cb_c2 C2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* passes vh to gon_c2 when C2 is high; L=1 keeps its off leakage from vh small
XMPA_c2 gon_c2 C2 vh VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pulls gon_c2 to VSS when C2 is low
XMQA_c2 gon_c2 cb_c2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* passes vh to goff_c2 when C2 is low
XMPB_c2 goff_c2 cb_c2 vh VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pulls goff_c2 to VSS when C2 is high
XMQB_c2 goff_c2 C2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*
* --- vh: switch-gate high level, V_GS(unit) + V_GS(switch) at 50 pA ---
* one unit on VBI: 50 pA for the replica
XMR0 q VBI VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* pMOS diode taking the 50 pA (ratio not critical)
XMRQ q q VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pMOS copy: 50 pA into vh
XMRH vh q VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* switch replica, diode-connected: the same device as MA and MD
XMRS vh vh r VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* unit replica, diode-connected: r sits at VBI, so d_x sits near VBI
XMRU r r VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* vh decoupling, nMOS gate (W=4 L=4, about 0.1 pF): a switch gate (about 2 fF) charged from vh
* sags it by tens of mV for tens of us; d_x of the groups on follows, a few aC at A
XMCH VSS vh VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends lecto_inj

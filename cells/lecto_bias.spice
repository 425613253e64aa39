* lecto_bias: bias of one LECTO core (four channels), from a bench reference current.
*
* Ports
*   IREF  reference input: the bench sinks 100 nA from this pin to VSS. At 50 nA the loop's phase
*         margin at 10 nA falls under 50 degrees (each differentiator's follower tail carries IREF).
*   VBP   gate line of the four differentiator tails (pfet_01v8 W=2 L=2, source VDD): each carries IREF.
*   VBN   gate line of the comparator units (nfet_01v8 W=1 L=20, source VSS): 100 pA each at IREF = 100 nA.
*   VBC   gate line of the comparators' nMOS cascodes (MNC, MNPC) and rest clamp (MCL): 0.59 V at tt.
*   VBI   gate line of the injector units (nfet_01v8 W=0.5 L=20, source VSS): 50 pA each (the LSB).
*   VDD, VSS supply.
*
* Reasoning
*   IREF enters a diode of four pMOS units (W=2 L=8, 25 nA each); one more unit copies IREF/4 into
*   the nMOS diode n1. Every later current is a unit-count ratio of identical devices in weak or
*   moderate inversion, so process, supply and temperature cancel:
*     n1: 5 units (W=0.5 L=20), 5 nA each
*       -> 20 units out: 100 nA into MP0, a diode-connected tail device (W=2 L=2): VBP
*       -> 1 unit out: 5 nA into the pMOS diode p2 of 25 units (W=2 L=8), 200 pA each
*            -> 4 units out: 800 pA into the VBI diode, 16 injector units, 50 pA each
*            -> 5 units out: 1 nA into the VBN diode, 10 comparator units, 100 pA each
*   So a tail carries IREF, the LSB is IREF/2000 and the comparator unit IREF/1000.
*   Why not copy IREF straight from a tail-sized diode: one W=2 L=2 pair at 100 nA mismatches by
*   about 9% (sigma, 10 seeds), which alone would take the LSB error to 25%; the four-unit W=2 L=8
*   reference and its copy (16 um2 each) bring that part to about 3%, and cost 25 nA instead of 100.
*   The injector unit is W=0.5 L=20, not W=0.42: in the kit's ss section an nfet_01v8 of W=0.42 and
*   L above about 19.4 has no solution for |V_DS| under about 0.05 V, and the injector's operating
*   point at ss does not converge with it. The comparator's units are W=1 L=20 (W at least 0.44 for the
*   same reason, and W=1 for their matching; MNT's drain rests at 0.21 to 0.24 V), and the VBN diode is made of
*   that unit.
*   VBC: 2.7 to 3.7 nA from a three-device pMOS string on VBP (W=0.5 L=20: the kit's ss section
*   refuses a 0.42/20 pfet, Pclm < 0) into a nine-device nMOS diode string (W=0.42 L=10): the V_GS
*   of a long nMOS in moderate inversion, 0.53 to 0.65 V over the corners.
*   Supply: IREF + 25 + 100 + 5 + 1.8 (VBN and VBI) + about 3 nA, about 235 nA at IREF = 100 nA.
*   Decoupling (cap_mim_m3_1, to sit over the devices): see the comment above each capacitor.
*
.subckt lecto_bias IREF VBP VBN VBC VBI VDD VSS
*
* --- reference: IREF into a four-unit pMOS diode, one unit out ---
* reference diode unit 1 of 4 (W=2 L=8, 16 um2): 25 nA each, the tail's current density
XMR1 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reference diode unit 2 of 4 (W=2 L=8, 16 um2): 25 nA each, the tail's current density
XMR2 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reference diode unit 3 of 4 (W=2 L=8, 16 um2): 25 nA each, the tail's current density
XMR3 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reference diode unit 4 of 4 (W=2 L=8, 16 um2): 25 nA each, the tail's current density
XMR4 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* copy of one reference unit: IREF/4 into n1
XMRC n1 IREF VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* n1 diode unit 1 of 5 (W=0.5 L=20): 5 nA each
XMN1_1 n1 n1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* n1 diode unit 2 of 5 (W=0.5 L=20): 5 nA each
XMN1_2 n1 n1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* n1 diode unit 3 of 5 (W=0.5 L=20): 5 nA each
XMN1_3 n1 n1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* n1 diode unit 4 of 5 (W=0.5 L=20): 5 nA each
XMN1_4 n1 n1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* n1 diode unit 5 of 5 (W=0.5 L=20): 5 nA each
XMN1_5 n1 n1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
*
* --- VBP: 20 n1 units sink 4 x IREF/4 from a diode-connected tail device ---
* VBP sink unit 1 of 20: 5 nA each, 100 nA in all
XMN2_1 VBP n1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VBP sink unit 2 of 20: 5 nA each, 100 nA in all
XMN2_2 VBP n1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VBP sink unit 3 of 20: 5 nA each, 100 nA in all
XMN2_3 VBP n1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VBP sink unit 4 of 20: 5 nA each, 100 nA in all
XMN2_4 VBP n1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VBP sink unit 5 of 20: 5 nA each, 100 nA in all
XMN2_5 VBP n1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VBP sink unit 6 of 20: 5 nA each, 100 nA in all
XMN2_6 VBP n1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VBP sink unit 7 of 20: 5 nA each, 100 nA in all
XMN2_7 VBP n1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VBP sink unit 8 of 20: 5 nA each, 100 nA in all
XMN2_8 VBP n1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VBP sink unit 9 of 20: 5 nA each, 100 nA in all
XMN2_9 VBP n1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VBP sink unit 10 of 20: 5 nA each, 100 nA in all
XMN2_10 VBP n1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VBP sink unit 11 of 20: 5 nA each, 100 nA in all
XMN2_11 VBP n1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VBP sink unit 12 of 20: 5 nA each, 100 nA in all
XMN2_12 VBP n1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VBP sink unit 13 of 20: 5 nA each, 100 nA in all
XMN2_13 VBP n1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VBP sink unit 14 of 20: 5 nA each, 100 nA in all
XMN2_14 VBP n1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VBP sink unit 15 of 20: 5 nA each, 100 nA in all
XMN2_15 VBP n1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VBP sink unit 16 of 20: 5 nA each, 100 nA in all
XMN2_16 VBP n1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VBP sink unit 17 of 20: 5 nA each, 100 nA in all
XMN2_17 VBP n1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VBP sink unit 18 of 20: 5 nA each, 100 nA in all
XMN2_18 VBP n1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VBP sink unit 19 of 20: 5 nA each, 100 nA in all
XMN2_19 VBP n1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VBP sink unit 20 of 20: 5 nA each, 100 nA in all
XMN2_20 VBP n1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* the tail device itself, diode-connected: a tail on VBP copies its 100 nA at any corner
XMP0 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 pF to VDD: the four tails' drain swings (G, about 0.3 V through ~0.5 fF each) move VBP by
* under 0.6 mV, 1% of a tail current; with 1/gm of 0.6 Mohm it settles in under 1 us
XC0 VDD VBP sky130_fd_pr__cap_mim_m3_1 W=22 L=22
*
* --- p2: one n1 unit (5 nA) into a 25-unit pMOS diode ---
* one n1 unit out: IREF/20
XMN3 p2 n1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* p2 diode unit 1 of 25 (W=2 L=8): 200 pA each
XMP2_1 p2 p2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* p2 diode unit 2 of 25 (W=2 L=8): 200 pA each
XMP2_2 p2 p2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* p2 diode unit 3 of 25 (W=2 L=8): 200 pA each
XMP2_3 p2 p2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* p2 diode unit 4 of 25 (W=2 L=8): 200 pA each
XMP2_4 p2 p2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* p2 diode unit 5 of 25 (W=2 L=8): 200 pA each
XMP2_5 p2 p2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* p2 diode unit 6 of 25 (W=2 L=8): 200 pA each
XMP2_6 p2 p2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* p2 diode unit 7 of 25 (W=2 L=8): 200 pA each
XMP2_7 p2 p2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* p2 diode unit 8 of 25 (W=2 L=8): 200 pA each
XMP2_8 p2 p2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* p2 diode unit 9 of 25 (W=2 L=8): 200 pA each
XMP2_9 p2 p2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* p2 diode unit 10 of 25 (W=2 L=8): 200 pA each
XMP2_10 p2 p2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* p2 diode unit 11 of 25 (W=2 L=8): 200 pA each
XMP2_11 p2 p2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* p2 diode unit 12 of 25 (W=2 L=8): 200 pA each
XMP2_12 p2 p2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* p2 diode unit 13 of 25 (W=2 L=8): 200 pA each
XMP2_13 p2 p2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* p2 diode unit 14 of 25 (W=2 L=8): 200 pA each
XMP2_14 p2 p2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* p2 diode unit 15 of 25 (W=2 L=8): 200 pA each
XMP2_15 p2 p2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* p2 diode unit 16 of 25 (W=2 L=8): 200 pA each
XMP2_16 p2 p2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* p2 diode unit 17 of 25 (W=2 L=8): 200 pA each
XMP2_17 p2 p2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* p2 diode unit 18 of 25 (W=2 L=8): 200 pA each
XMP2_18 p2 p2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* p2 diode unit 19 of 25 (W=2 L=8): 200 pA each
XMP2_19 p2 p2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* p2 diode unit 20 of 25 (W=2 L=8): 200 pA each
XMP2_20 p2 p2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* p2 diode unit 21 of 25 (W=2 L=8): 200 pA each
XMP2_21 p2 p2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* p2 diode unit 22 of 25 (W=2 L=8): 200 pA each
XMP2_22 p2 p2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* p2 diode unit 23 of 25 (W=2 L=8): 200 pA each
XMP2_23 p2 p2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* p2 diode unit 24 of 25 (W=2 L=8): 200 pA each
XMP2_24 p2 p2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* p2 diode unit 25 of 25 (W=2 L=8): 200 pA each
XMP2_25 p2 p2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
*
* --- VBI: four p2 units (800 pA) into a 16-unit diode of the injector unit ---
* p2 copy 1 of 4 feeding VBI: 200 pA
XMP3_1 VBI p2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* p2 copy 2 of 4 feeding VBI: 200 pA
XMP3_2 VBI p2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* p2 copy 3 of 4 feeding VBI: 200 pA
XMP3_3 VBI p2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* p2 copy 4 of 4 feeding VBI: 200 pA
XMP3_4 VBI p2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VBI reference unit 1 of 16: the injector unit at 50 pA; 16 average its mismatch
XMN4_1 VBI VBI VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VBI reference unit 2 of 16: the injector unit at 50 pA; 16 average its mismatch
XMN4_2 VBI VBI VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VBI reference unit 3 of 16: the injector unit at 50 pA; 16 average its mismatch
XMN4_3 VBI VBI VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VBI reference unit 4 of 16: the injector unit at 50 pA; 16 average its mismatch
XMN4_4 VBI VBI VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VBI reference unit 5 of 16: the injector unit at 50 pA; 16 average its mismatch
XMN4_5 VBI VBI VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VBI reference unit 6 of 16: the injector unit at 50 pA; 16 average its mismatch
XMN4_6 VBI VBI VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VBI reference unit 7 of 16: the injector unit at 50 pA; 16 average its mismatch
XMN4_7 VBI VBI VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VBI reference unit 8 of 16: the injector unit at 50 pA; 16 average its mismatch
XMN4_8 VBI VBI VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VBI reference unit 9 of 16: the injector unit at 50 pA; 16 average its mismatch
XMN4_9 VBI VBI VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VBI reference unit 10 of 16: the injector unit at 50 pA; 16 average its mismatch
XMN4_10 VBI VBI VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VBI reference unit 11 of 16: the injector unit at 50 pA; 16 average its mismatch
XMN4_11 VBI VBI VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VBI reference unit 12 of 16: the injector unit at 50 pA; 16 average its mismatch
XMN4_12 VBI VBI VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VBI reference unit 13 of 16: the injector unit at 50 pA; 16 average its mismatch
XMN4_13 VBI VBI VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VBI reference unit 14 of 16: the injector unit at 50 pA; 16 average its mismatch
XMN4_14 VBI VBI VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VBI reference unit 15 of 16: the injector unit at 50 pA; 16 average its mismatch
XMN4_15 VBI VBI VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* VBI reference unit 16 of 16: the injector unit at 50 pA; 16 average its mismatch
XMN4_16 VBI VBI VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 0.5 pF to VSS: VBI sees 1/gm of 52 Mohm; code edges of the steered injectors move it by tens
* of uV, far under 1% of an LSB (0.36 mV); filters the diode noise above 6 kHz
XC1 VSS VBI sky130_fd_pr__cap_mim_m3_1 W=16 L=16
*
* --- VBN: five p2 units (1 nA) into a 10-unit diode of the comparator unit ---
* The comparator's units carry 100 pA (20 pA before its recovery leg): its slow nodes (F, H, D) then
* carry tens to hundreds of pA, fast against the leg's loop with the drawn wiring on them.
* p2 copy 1 of 5 feeding VBN: 200 pA
XMP4_1 VBN p2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* p2 copy 2 of 5 feeding VBN: 200 pA
XMP4_2 VBN p2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* p2 copy 3 of 5 feeding VBN: 200 pA
XMP4_3 VBN p2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* p2 copy 4 of 5 feeding VBN: 200 pA
XMP4_4 VBN p2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* p2 copy 5 of 5 feeding VBN: 200 pA
XMP4_5 VBN p2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VBN reference unit 1 of 10: the comparator unit at 100 pA
XMN5_1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VBN reference unit 2 of 10: the comparator unit at 100 pA
XMN5_2 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VBN reference unit 3 of 10: the comparator unit at 100 pA
XMN5_3 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VBN reference unit 4 of 10: the comparator unit at 100 pA
XMN5_4 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VBN reference unit 5 of 10: the comparator unit at 100 pA
XMN5_5 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VBN reference unit 6 of 10: the comparator unit at 100 pA
XMN5_6 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VBN reference unit 7 of 10: the comparator unit at 100 pA
XMN5_7 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VBN reference unit 8 of 10: the comparator unit at 100 pA
XMN5_8 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VBN reference unit 9 of 10: the comparator unit at 100 pA
XMN5_9 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VBN reference unit 10 of 10: the comparator unit at 100 pA
XMN5_10 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.5 pF to VSS: VBN sees about 40 Mohm (n U_T / 1 nA); holds the comparators' 52 unit gates against the swings of their
* drains (tens of mV through aF-level C_gd) and sets a 1.5 kHz noise corner
XC2 VSS VBN sky130_fd_pr__cap_mim_m3_1 W=16 L=16
*
* --- VBC: about 3 nA into a nine-device nMOS diode string ---
* pMOS string device 1 of 3 on VBP (W=0.5 L=20 each; the ss section refuses a 0.42/20 pfet): 2.7 to 3.7 nA over the corners
XMP5_1 c1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* pMOS string device 2 of 3 on VBP (W=0.5 L=20 each; the ss section refuses a 0.42/20 pfet): 2.7 to 3.7 nA over the corners
XMP5_2 c2 VBP c1 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* pMOS string device 3 of 3 on VBP (W=0.5 L=20 each; the ss section refuses a 0.42/20 pfet): 2.7 to 3.7 nA over the corners
XMP5_3 VBC VBP c2 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* nMOS diode string device 1 of 9 (W=0.42 L=10, clear of the ss low-V_DS defect of L=20)
XMN6_1 VBC VBC c3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nMOS diode string device 2 of 9 (W=0.42 L=10, clear of the ss low-V_DS defect of L=20)
XMN6_2 c3 VBC c4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nMOS diode string device 3 of 9 (W=0.42 L=10, clear of the ss low-V_DS defect of L=20)
XMN6_3 c4 VBC c5 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nMOS diode string device 4 of 9 (W=0.42 L=10, clear of the ss low-V_DS defect of L=20)
XMN6_4 c5 VBC c6 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nMOS diode string device 5 of 9 (W=0.42 L=10, clear of the ss low-V_DS defect of L=20)
XMN6_5 c6 VBC c7 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nMOS diode string device 6 of 9 (W=0.42 L=10, clear of the ss low-V_DS defect of L=20)
XMN6_6 c7 VBC c8 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nMOS diode string device 7 of 9 (W=0.42 L=10, clear of the ss low-V_DS defect of L=20)
XMN6_7 c8 VBC c9 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nMOS diode string device 8 of 9 (W=0.42 L=10, clear of the ss low-V_DS defect of L=20)
XMN6_8 c9 VBC c10 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nMOS diode string device 9 of 9 (W=0.42 L=10, clear of the ss low-V_DS defect of L=20)
XMN6_9 c10 VBC VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.5 pF to VSS: cascode gates see their drains (D, full swing) through ~0.25 fF each; an event
* moves VBC by under 1 mV
XC3 VSS VBC sky130_fd_pr__cap_mim_m3_1 W=16 L=16
.ends lecto_bias

* lecto_schmitt: the LECTO column's Schmitt trigger, LINE to FLAG.
*
* The classic six-transistor CMOS Schmitt trigger, inverting: IN high (LINE idle at VDD) gives OUT low;
* IN low (a channel pulls LINE down) gives OUT high, and OUT is the column's FLAG.
*   - an nMOS stack MN1 (at VSS) and MN2 (at OUT), both gated by IN, with the feedback nMOS MN3 from VDD
*     into their middle node nx, gated by OUT;
*   - a pMOS stack MP1 (at VDD) and MP2 (at OUT), both gated by IN, with the feedback pMOS MP3 from their
*     middle node px to VSS, gated by OUT.
* Rising IN (OUT high): MN3 holds nx near VDD - V_TN, and OUT falls only when MN1 pulls nx down against
* MN3: the high threshold V_TH, set by the strength ratio MN1/MN3. Falling IN (OUT low): MP3 holds px
* near |V_TP|, and OUT rises only when MP1 pulls px up against MP3: the low threshold V_TL, set by the
* ratio MP1/MP3. The feedback devices are off in the state they do not hold, so there is no static path:
* idle (IN at VDD, OUT low) the pMOS stack is off with V_SG = 0 and MN3 is off with its gate at VSS, and
* the cell draws leakage only; during an event (IN low, OUT high) the nMOS stack and MP3 are off.
*
* Ports
*   IN    the event line LINE (idles at VDD; an event pulls it to a few mV)
*   OUT   FLAG, high on an event; drives the sequencer's capture flop (about 20 fF)
*   VDD   supply, 1.62 to 1.98 V
*   VSS   ground and the nMOS bodies
*
* Sizing
*   All six devices are one size, W 0.42 um and L 0.5 um, so both ratios (MN1/MN3, MP1/MP3) are 1.
*   Simulated (slow ramps, 20 fF on OUT): V_TH 1.11 V and V_TL 0.53 V at tt, 1.8 V, 27 C; over the five
*   corners V_TH 0.97 to 1.26 V and V_TL 0.42 to 0.65 V (lowest at sf_cold), hysteresis 0.54 to 0.62 V
*   (at least 0.3 V asked); mismatch moves the thresholds by about 10 mV (10 seeds, tt_mm).
*   V_TL of at least 0.42 V leaves about 0.4 V of margin above LINE's level of 5 to 10 mV during an event.
*   L 0.5 um rather than the least 0.15 um: at ff_hot and fs_hot the idle cell leaks 2 to 4 pA instead of
*   1.4 to 2.6 nA (MN3 and the pMOS stack are off with the full supply across them), and the thresholds
*   spread less over the corners (V_TH over 0.30 V instead of 0.37 V, V_TL over 0.23 V instead of 0.31 V).
*   W 0.42 um, narrow: the four input gates load LINE with about 5 fF against its 100 fF of wire.
*   No output inverter: the stack drives the 20 fF on OUT rail to rail within a few ns.

.subckt lecto_schmitt IN OUT VDD VSS
* pMOS input device at VDD: W/L 0.42/0.5; with MP3 sets V_TL (ratio 1), long L for low idle leakage
XMP1 px IN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pMOS input device at OUT: same size as MP1; with MP1 off when idle, the two in series leak least
XMP2 OUT IN px VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pMOS feedback, px to VSS, gate OUT: same size as MP1, so MP1/MP3 = 1 puts V_TL at 0.53 V (tt)
XMP3 VSS OUT px VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nMOS input device at OUT: same size as MN1
XMN2 OUT IN nx VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nMOS input device at VSS: W/L 0.42/0.5; with MN3 sets V_TH (ratio 1)
XMN1 nx IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nMOS feedback, VDD to nx, gate OUT: same size as MN1, so MN1/MN3 = 1 puts V_TH at 1.11 V (tt); off when idle
XMN3 VDD OUT nx VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends lecto_schmitt

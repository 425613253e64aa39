* lecto_pullup: the pull-up of the LECTO column's wired-OR event line.
*
* A high-resistance poly resistor (sky130_fd_pr__res_high_po, 325 ohm/square nominal) from VDD to LINE.
* While no channel fires, no pull-down conducts, so the resistor carries only the pull-downs' leakage and
* LINE idles at VDD with no standing current. During an event one channel's pull-down (nfet_01v8 W=1 L=0.5,
* gate at VDD, about 2 kohm on) takes LINE to a few mV and the resistor carries VDD/R.
*
* Ports
*   LINE  the wired-OR event line (the pull-downs' drains, the Schmitt trigger's input)
*   VDD   supply, 1.62 to 1.98 V
*   VSS   substrate: the body terminal b of each resistor segment (the poly lies on field oxide over the
*         p-substrate, so its parasitic capacitance returns there)
*
* Sizing
*   R 553 kohm at tt, 27 C (four segments of 138 kohm); 483 to 500 kohm at fs_hot and ff_hot (res low,
*   70 C), 601 to 622 kohm at ss_cold and sf_cold (res high, 0 C). The event current VDD/R is then
*   3.3 uA at tt and 2.6 to 4.1 uA over the corners, inside the 2 to 4 uA aimed at to within 0.1 uA; it
*   flows only during an event, so it costs nothing against the 2.5 uA quiescent limit. R against the
*   pull-down's on resistance (about 2 kohm) puts LINE at 5 to 10 mV, far below the Schmitt's low
*   threshold. R times the line load (100 fF of wire, about 5 fF of Schmitt input and 15 to 24 fF of the
*   resistor's own poly-to-substrate capacitance) is about 70 ns: FLAG falls 64 to 89 ns after the
*   pull-down lets go. The 8 idle pull-downs leak about 23 pA at ff_hot, so LINE idles about 12 uV below
*   VDD (under 50 mV asked); a larger R would only slow the recovery and raise that drop.
*   W 0.35 um, the kit's least width: the value needs no precision (anything from 200 kohm to 1 Mohm
*   serves), and at a given R the area, and so the parasitic capacitance on LINE, grows as W squared, so
*   the narrowest stripe gives the smallest and fastest resistor: 4 x 138 um x 0.35 um, about 19 fF.
*   Four separate segments (not one 552 um stripe) so that the layout folds into four parallel stripes.

.subckt lecto_pullup LINE VDD VSS
* segment 1 of 4: W 0.35 um (least width, least area and capacitance), L 138 um for 138 kohm at tt (head included)
XR1 VDD n1 VSS sky130_fd_pr__res_high_po W=0.35 L=138
* segment 2 of 4: same as segment 1
XR2 n1 n2 VSS sky130_fd_pr__res_high_po W=0.35 L=138
* segment 3 of 4: same as segment 1
XR3 n2 n3 VSS sky130_fd_pr__res_high_po W=0.35 L=138
* segment 4 of 4: same as segment 1
XR4 n3 LINE VSS sky130_fd_pr__res_high_po W=0.35 L=138
.ends lecto_pullup

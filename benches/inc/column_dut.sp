* The LECTO column as every column bench uses it: its two cores (lecto_core.spice includes its own
* children), the pull-up and the Schmitt trigger, eight bench photodiodes (a current source from A_k,
* defined by the deck as IPH_k, plus 50 fF of junction capacitance), two bias references of 100 nA
* sunk from IREF0 and IREF1, 100 fF of wire on LINE, 20 fF of load on FLAG.
* The deck defines VDD, the photocurrents IPH0..IPH7 and the test lines ped, c0_k, c1_k, c2_k.
* The four instances are lecto_column's body, one level up (tests/test_column_dut.py holds them
* equal): signoff renames the probes of a drawn cell's inner nets (xk0.xch0.xc.d -> xk0.xch0_xc_d)
* only where that cell is instantiated in the deck itself, so the cores are.
.include ../../cells/lecto_core.spice
.include ../../cells/lecto_pullup.spice
.include ../../cells/lecto_schmitt.spice
XK0 a0 a1 a2 a3 ped c0_0 c1_0 c2_0 c0_1 c1_1 c2_1 c0_2 c1_2 c2_2 c0_3 c1_3 c2_3
+ iref0 line vdd 0 lecto_core
XK1 a4 a5 a6 a7 ped c0_4 c1_4 c2_4 c0_5 c1_5 c2_5 c0_6 c1_6 c2_6 c0_7 c1_7 c2_7
+ iref1 line vdd 0 lecto_core
XPU line vdd 0 lecto_pullup
XST line flag vdd 0 lecto_schmitt
CPD0 a0 0 50f
CPD1 a1 0 50f
CPD2 a2 0 50f
CPD3 a3 0 50f
CPD4 a4 0 50f
CPD5 a5 0 50f
CPD6 a6 0 50f
CPD7 a7 0 50f
IREF0 iref0 0 100n
IREF1 iref1 0 100n
CLINE line 0 100f
CFLAG flag 0 20f

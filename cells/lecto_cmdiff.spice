* lecto_cmdiff: four-transistor current-mirror differentiator of one LECTO channel.
*
* Ports
*   A    photodiode node (the photocurrent leaves A; brighter means V_A falls)
*   P    return plate of the integrating capacitor, held by the comparator's diode MPP
*   VBP  tail bias line from lecto_bias (I_bias = IREF in one tail unit)
*   VDD VSS
*
* Loop (architecture, section "The current-mirror differentiator"): MP2 mirrors the
* photocurrent into A with its gate on G; the lvt follower MP1 sets V_G = V_A + V_SG1(I_bias);
* the tail MPB sources I_bias into G; C (cap_mim_m3_1, about 6 pF) integrates the follower's
* excess current and returns it on P, where the comparator copies it.
* Node A dominates the loop: its crossover g_m2/C_A (highest at 10 nA and the least C_A) stays
* under the G pole g_m1/C_Gx, which I_bias = 100 nA and C in series with C_P set.
*
.subckt lecto_cmdiff A P VBP VDD VSS
* MP2, mirror output VDD -> A: W/L = 16 for V_A headroom at sf_cold (slowest pMOS, 1.62 V, 0 C):
* V_SG2 at 10 nA is 0.81 V there against 0.94 V at W=4 L=2, which left V_A at 0.12 V (design review
* R4; V_A is now 0.25 V). A regular pMOS, not lvt: an lvt at A leaks about 100 pA at V_SG = 0 at
* ff and fs, 70 C, above the least photocurrent. Its gate loads G: at W=8 L=4 (32 um2) the G pole
* fell to 45 degrees of margin at 10 nA; 4 um2 gives 61.6 degrees at worst (fs_hot, 10 nA, no wire).
XMP2 A G VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* MP1, pMOS transconductor as a follower A -> G: lvt, W/L = 4, so V_SG1 at 100 nA is 0.37 V at tt;
* its body is its own n-well tied to G (no body effect, follower gain near 1).
XMP1 VSS A G G sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MPB, tail: one unit of the bias diode (pfet_01v8 W=2 L=2), I_bias = IREF = 100 nA; its V_SD is V_SG2.
XMPB G VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* C, integrating capacitor: top plate on G, bottom plate (met3) on P; 39 x 78 um, about 6 pF.
* The charge packet the comparator gets scales with C + C_P, and D needs about 4 fC (its node and the
* MNT units in triode); 1 pF left the 50 pA step short at tt, and 2 pF left injector code 1 short in
* 2 and 1 channels of 8 at two mismatch seeds (tt): a channel flags only while the copy gain x stays
* about 0.11 above its theta. At 3 pF (39 um square) code 1 still missed in 8 of 80 channel trials
* over ten seeds on the extracted core: the packet I_p tau (1 - u + u ln u), u = theta/x, with
* tau = (C + C_P) n_p U_T / I_p, vanishes as a channel's theta nears x. 6 pF doubles tau and raises
* alpha = C/(C + C_P) from 0.90 to 0.95 (x 0.43 to 0.46): the least code-1 peak of D over ten seeds
* rose from 0.33 to 0.47 V, the other seeds' by 0.3 to 0.7 V (schematic, tt). The G pole hardly
* moves (C in series with C_P is near C_P: phase margin 58.6 against 59.4 degrees at fs_hot).
* 39 um wide to keep the column pitch; drawn upward past the MPP/MPM row, over no device.
XC G P sky130_fd_pr__cap_mim_m3_1 W=39 L=78
.ends lecto_cmdiff

* lecto_channel: one LECTO channel = differentiator + comparator + test injector.
*
* Ports
*   A              photodiode node (bench photodiode: current source A -> VSS with 50 fF)
*   PED C0 C1 C2   test pedestal and code lines of this channel (0 or VDD)
*   VBP VBN VBC VBI  bias lines from the core's lecto_bias
*   LINE           wired-OR event line
*   VDD VSS
* Parameters
*   cwa   wire load at node A until the core is drawn (the loop bench sets 0 and 20 fF)
*   cwp   wire and bottom-plate load at P until the core is drawn
*
.subckt lecto_channel A PED C0 C1 C2 VBP VBN VBC VBI LINE VDD VSS cwa=20f cwp=20f
XD A P VBP VDD VSS lecto_cmdiff
XC P VBN VBC LINE VDD VSS lecto_comp
XI A PED C0 C1 C2 VBI VDD VSS lecto_inj
* Wire load at A (routing to the pixel, guard ring), one explicit capacitor: goes when the core is drawn.
CWA A VSS {cwa}
* Wire load at P (MIM bottom plate to substrate, routing): goes when the core is drawn.
CWP P VSS {cwp}
.ends lecto_channel

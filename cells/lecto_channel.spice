* lecto_channel: one LECTO channel = differentiator + comparator + test injector.
*
* Ports
*   A              photodiode node (bench photodiode: current source A -> VSS with 50 fF)
*   PED C0 C1 C2   test pedestal and code lines of this channel (0 or VDD)
*   VBP VBN VBC VBI  bias lines from the core's lecto_bias
*   LINE           wired-OR event line
*   VDD VSS
* The wire loads at A and P are not drawn here: the extracted core carries them (the schematic runs
* without them; the benches add the pixel's wire at A where a row asks for it).
*
.subckt lecto_channel A PED C0 C1 C2 VBP VBN VBC VBI LINE VDD VSS
XD A P VBP VDD VSS lecto_cmdiff
XC P VBN VBC VBP LINE VDD VSS lecto_comp
XI A PED C0 C1 C2 VBI VDD VSS lecto_inj
.ends lecto_channel

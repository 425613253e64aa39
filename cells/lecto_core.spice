* lecto_core: four LECTO channels with their shared bias (the block drawn in the layout issue).
*
* Ports
*   A0..A3                photodiode nodes
*   PED                   test pedestal line, common to the four channels
*   C0_k C1_k C2_k        code lines of channel k
*   IREF                  bias reference current, sunk by the bench from this pin
*   LINE                  wired-OR event line
*   VDD VSS
*
.include lecto_bias.spice
.include lecto_cmdiff.spice
.include lecto_comp.spice
.include lecto_inj.spice
.include lecto_channel.spice
.subckt lecto_core A0 A1 A2 A3 PED C0_0 C1_0 C2_0 C0_1 C1_1 C2_1 C0_2 C1_2 C2_2 C0_3 C1_3 C2_3
+ IREF LINE VDD VSS
XB IREF VBP VBN VBC VBI VDD VSS lecto_bias
XCH0 A0 PED C0_0 C1_0 C2_0 VBP VBN VBC VBI LINE VDD VSS lecto_channel
XCH1 A1 PED C0_1 C1_1 C2_1 VBP VBN VBC VBI LINE VDD VSS lecto_channel
XCH2 A2 PED C0_2 C1_2 C2_2 VBP VBN VBC VBI LINE VDD VSS lecto_channel
XCH3 A3 PED C0_3 C1_3 C2_3 VBP VBN VBC VBI LINE VDD VSS lecto_channel
.ends lecto_core

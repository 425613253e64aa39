* lecto_column: the LECTO column of eight channels: two cores, the line pull-up and the Schmitt trigger.
*
* Ports
*   A0..A7            photodiode nodes
*   PED               test pedestal line (all channels)
*   C0_k C1_k C2_k    code lines of channel k (k = 0..7)
*   IREF0 IREF1       bias reference currents of core 0 (channels 0-3) and core 1 (channels 4-7)
*   LINE              wired-OR event line (low on an event)
*   FLAG              event flag (high on an event)
*   VDD VSS
*
.subckt lecto_column A0 A1 A2 A3 A4 A5 A6 A7 PED
+ C0_0 C1_0 C2_0 C0_1 C1_1 C2_1 C0_2 C1_2 C2_2 C0_3 C1_3 C2_3
+ C0_4 C1_4 C2_4 C0_5 C1_5 C2_5 C0_6 C1_6 C2_6 C0_7 C1_7 C2_7
+ IREF0 IREF1 LINE FLAG VDD VSS
XK0 A0 A1 A2 A3 PED C0_0 C1_0 C2_0 C0_1 C1_1 C2_1 C0_2 C1_2 C2_2 C0_3 C1_3 C2_3
+ IREF0 LINE VDD VSS lecto_core
XK1 A4 A5 A6 A7 PED C0_4 C1_4 C2_4 C0_5 C1_5 C2_5 C0_6 C1_6 C2_6 C0_7 C1_7 C2_7
+ IREF1 LINE VDD VSS lecto_core
XPU LINE VDD VSS lecto_pullup
XST LINE FLAG VDD VSS lecto_schmitt
.ends lecto_column

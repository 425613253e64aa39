LECTO ratio bench: O_R for I_F/I_S = 2 with I_S = 80 pA
* Row o_r (ratio.o_r): each channel in turn steps from 80 pA to 160 pA; O_R is the peak excursion of
* V_A over n U_T ln 2, n of MP2 from the block bench in the same deck: a separate device of MP2's
* size at MP2's V_SD, its current forced to 80 pA and to 160 pA (design review R12); an n outside
* 1 to 2 is refused. The body and its timing are benches/inc/steps_body.sp.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param i0=80p istep=80p
.include inc/steps_same.sp
.include inc/steps_body.sp
.end

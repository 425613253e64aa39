LECTO step bench: a 50 pA step on 100 pA in each channel in turn
* Row flag_50p (step.flag_ms): each channel k steps from 100 pA to 150 pA at 20 ms + k x 25 ms and
* back 20 ms later; FLAG must be low for 1 ms before each step; the flag time is from the step to
* FLAG above VDD/2, counted only before the return edge and only if the stepped channel's own D and
* second inverter rose and no other channel's inverter did (design review R13). The post script
* prints flag_ms for every channel (a flag missing or not counted prints a failing 1000 ms), and
* for design review R2 the peak of V(D), the peak output of the second inverter, the least LINE and
* the FLAG width, and T_R and the peak excursion of V_A.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param i0=100p istep=50p
.include inc/steps_same.sp
.include inc/steps_body.sp
.end

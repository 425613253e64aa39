LECTO step bench: a 50 pA step on 100 pA in each channel in turn
* Row flag_50p (step.flag_ms): each channel k steps from 100 pA to 150 pA at 20 ms + k x 22 ms and
* back 8 ms later; FLAG must be low for 1 ms before each step; the flag time is from the step to
* FLAG above VDD/2. The post script prints flag_ms for every channel (a missing flag prints a failing
* 1000 ms), and for design review R2 the peak of V(D), the least output of the second inverter,
* the least LINE and the FLAG width, and T_R and the peak excursion of V_A.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param i0=100p istep=50p
.include inc/steps_body.sp
.end

LECTO weak bench: a 20 pA step on 100 pA in each channel in turn (stretch row)
* Row flag_20p (weak.flag_ms, stretch, tt): as the step bench with a 20 pA step; a missing flag
* prints the failing 1000 ms. The body and its timing are benches/inc/steps_body.sp.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param i0=100p istep=20p
.include inc/steps_same.sp
.include inc/steps_body.sp
.end

LECTO contrast curve: steps of 20 to 75 pA on a 100 pA pedestal
* The datasheet's curve of flag time against the step size and the least flagged step (design
* review R15): every channel at 100 pA; channel k steps by is_k (20, 25, 30, 35, 40, 45, 50 and
* 75 pA) at 20 ms + k x 25 ms for 20 ms, in turn, as the step bench does (inc/steps_body.sp).
* benches/post/steps.py --curve prints each channel's step_pa and flag_ms (1000 where the flag did
* not count) and least_step_pa, the least step flagged with every larger one flagged too (project
* row least_step, tt).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param i0_0=100p is_0=20p
.param i0_1=100p is_1=25p
.param i0_2=100p is_2=30p
.param i0_3=100p is_3=35p
.param i0_4=100p is_4=40p
.param i0_5=100p is_5=45p
.param i0_6=100p is_6=50p
.param i0_7=100p is_7=75p
.include inc/steps_body.sp
.end

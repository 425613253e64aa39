LECTO pedestal curve: a half-again step on eight pedestals from 100 pA to 10 nA
* The datasheet's curve of T_R and flag time against the pedestal: channel k sits at its own
* pedestal i0_k (100 pA to 10 nA, eight points evenly spaced in log) and steps by half of it (the
* specification's contrast, 50 pA on 100 pA) at 20 ms + k x 25 ms for 20 ms, in turn, as the step
* bench does (inc/steps_body.sp). benches/post/steps.py --curve prints each channel's i0_pa,
* step_pa, flag_ms and tr_ms (project row pedestal_flag, tt).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param i0_0=100p  is_0=50p
.param i0_1=193p  is_1=96.5p
.param i0_2=373p  is_2=186.5p
.param i0_3=720p  is_3=360p
.param i0_4=1.39n is_4=0.695n
.param i0_5=2.68n is_5=1.34n
.param i0_6=5.18n is_6=2.59n
.param i0_7=10n   is_7=5n
.include inc/steps_body.sp
.end

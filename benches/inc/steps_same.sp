* Every channel of the step body (inc/steps_body.sp) at the deck's i0 and istep: the step, weak and
* ratio benches step each channel alike.
.param i0_0={i0} is_0={istep}
.param i0_1={i0} is_1={istep}
.param i0_2={i0} is_2={istep}
.param i0_3={i0} is_3={istep}
.param i0_4={i0} is_4={istep}
.param i0_5={i0} is_5={istep}
.param i0_6={i0} is_6={istep}
.param i0_7={i0} is_7={istep}

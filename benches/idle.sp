LECTO idle bench: quiescent current of the column
* Row quiescent (idle.iq_ua): 100 pA in every channel, no event, test lines low; the mean VDD
* current over the last 5 ms of a 20 ms transient (IREF0 and IREF1 flow from VDD through the
* biases, so they are included), in uA.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include inc/column_dut.sp
VDD vdd 0 {vdd}
.include inc/lines_idle.sp
IPH0 a0 0 100p
IPH1 a1 0 100p
IPH2 a2 0 100p
IPH3 a3 0 100p
IPH4 a4 0 100p
IPH5 a5 0 100p
IPH6 a6 0 100p
IPH7 a7 0 100p
.option gmin=1e-14 abstol=1e-14 reltol=1e-4
.control
set num_threads=1
save i(vdd) flag
tran 20u 20m 0 50u
meas tran ivdd avg i(vdd) from=15m to=20m
meas tran flagmax max v(flag) from=15m to=20m
let iq = -ivdd*1e6
echo "iq_ua = $&iq"
echo "flag_max_v = $&flagmax"
.endc
.end

headroom bench's loop on a stand-in channel (tests/test_headroom.py)
* Written for the test, not generated. Channel 0 reduced to what the headroom bench probes: MP2 as a
* diode of slope factor 1.4 from VDD to G carrying the photocurrent, 50 fF on G, and the follower
* as V_A = 1.0204 V_G - 0.5 V (dV_G/dV_A = 0.98). tests/test_headroom.py appends the control section of
* benches/headroom.sp (its probe of G renamed g), with the bench's optran line or a variant.
.model dmp2 d is=1e-16 n=1.4
.param vdd=1.8
VDD vdd 0 {vdd}
D2 vdd g dmp2
CG g 0 50f
IPH0 g 0 100p
EA a0 x g 0 1.0204
VX x 0 -0.5
.option gmin=1e-14 abstol=1e-14 reltol=1e-4
.csparam vdd_set={vdd}

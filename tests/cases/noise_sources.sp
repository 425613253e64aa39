LECTO seeded noise sources alone (tests/test_noise_source.py)
* Four unit sources as the quiet and inject benches make them (benches/inc/noise_a.sp), 10,000 knots
* each, no circuit: the test reads their knots and checks moments, whiteness, independence and seeding.
.param nz_div=1
.include ../../benches/inc/noise_a.sp
.option seed=1
.param nz_ra0=aunif(15, 5) nz_rb0=aunif(500, 500)
.param nz_a0={nz_ra0} nz_b0={nz_rb0}
.param nz_ra1=aunif(15, 5) nz_rb1=aunif(500, 500)
.param nz_a1={nz_ra1} nz_b1={nz_rb1}
.param nz_ra2=aunif(15, 5) nz_rb2=aunif(500, 500)
.param nz_a2={nz_ra2} nz_b2={nz_rb2}
.param nz_ra3=aunif(15, 5) nz_rb3=aunif(500, 500)
.param nz_a3={nz_ra3} nz_b3={nz_rb3}
B0 n0 0 V = nz_v((time - nz_td)/nz_t, nz_a0, nz_b0)
B1 n1 0 V = nz_v((time - nz_td)/nz_t, nz_a1, nz_b1)
B2 n2 0 V = nz_v((time - nz_td)/nz_t, nz_a2, nz_b2)
B3 n3 0 V = nz_v((time - nz_td)/nz_t, nz_a3, nz_b3)
R0 n0 0 1k
R1 n1 0 1k
R2 n2 0 1k
R3 n3 0 1k
.csparam knot={nz_t} start={nz_td}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* a tenth of a knot between points, so that the knots can be read off the curve
let tmax = knot / 10
tran $&tmax 615.1m 0 $&tmax
wrdata sources.dat n0 n1 n2 n3
echo "knot = $&knot"
echo "start = $&start"
.endc
.end

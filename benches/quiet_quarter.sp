LECTO quiet bench: static pedestals and slow ramps raise no flag (quarter-step noise check)
* Row quiet (quiet.false_flags): five runs of 70 ms, every channel at the same photocurrent:
* 100 pA, 1 nA and 10 nA static, and ramps from 100 pA and from 5 nA rising by I0 a second
* (doubling over 1 s). A run counts as a false flag if FLAG is above VDD/2 at any sample from
* 20 ms (settling) to 70 ms. benches/post/quiet.py counts the runs.
* Seeded noise at every node A (design review R10, constants and source in inc/noise_a.sp): a current
* from A through Gaussian knots nz_t apart with Catmull-Rom joins, from 15 ms on (seeded by the
* run's seed; the time step stays at or under nz_t), of one-sided
* density S = 2qI (1 + nz_k1 (I / 100 pA)^nz_x): the photon shot noise of the run's photocurrent I (its
* largest value, at the end of a ramp) and the channel's own noise from the noise bench;
* sigma = sqrt(S / (2 nz_t)). One independent source a channel. benches/post/quiet.py checks
* that the noise is there (rms of a unit source referred to its knots, 0.9 to 1.1).
* Design review R10's quarter-step check, run once: the same bench with the seeded noise's knots a
* quarter as far apart (nz_div = 4), which must give the same verdict. Run it with
*   signoff sim signoff/lecto.toml quiet --corner tt -D noise_check=_quarter
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
* the seeded noise's knot spacing is nz_step / nz_div (benches/inc/noise_a.sp)
.param nz_div=4
.include inc/quiet_body.sp
.end

LECTO inject bench: the test-mode code waveform, one channel at a time, in the dark
* Row injector (inject.misses, 10 mismatch seeds at tt): no photocurrent (dark); PED rises on all
* channels at 1 ms and 20 ms pass with flags ignored. Then channel k (k = 0..7) gets four 25 ms
* windows starting at 21 ms + k x 100 ms, codes 0, 1, 2, 4: each window holds code 0 for 10 ms and
* the code for 15 ms, so every code is a step from the 100 pA pedestal. A flag seen in the last 15 ms
* of a window is latched; a miss is a window whose latch disagrees with the code (flag at code 0, or
* none at 1, 2, 4). benches/post/inject.py prints misses, each channel's rest level of D, which
* carries its rest offset against theta (the seed's fingerprint, design review R7), the kicks of
* VBI and node A at each code edge (R9), and in each channel's code-1 window the peak of V(D), the
* peak of the second inverter's output, the least LINE and the FLAG width (R2).
* Seeded noise at every node A (design review R10, constants in inc/noise_a.sp). In the dark there is
* no photon noise: the injected currents are transistor currents, and their noise is the units' own
* channel noise, which the noise bench's .noise runs hold together with the channel's (nz_kinj, from
* the pedestal alone and with code 4). Each channel gets one unit source (Gaussian knots nz_t apart,
* Catmull-Rom joins, seeded by the run's seed; the time step stays at or under nz_t), scaled to the
* one-sided density S = 2q I_on nz_kinj of the current I_on its injector steers to A (sigma =
* sqrt(S / (2 nz_t))): the unit groups' independent noises add to one Gaussian, and where a group's
* current goes to VDD, so does its noise.
* Code line k, bit b rises at 21 ms + k x 100 ms + window x 25 ms + 10 ms (1 ns edges) for 15 ms.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
* the seeded noise's knot spacing is nz_step / nz_div (benches/inc/noise_a.sp)
.param nz_div=1
.include inc/inject_body.sp
.end

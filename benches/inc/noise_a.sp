* Seeded noise at node A: the constants and the source that the quiet and inject benches share
* (design review R10). The constants come from the noise bench (benches/noise.sp) at the five corners,
* and that bench checks at each corner that they cover what it measures (rows noise_cover_quiet,
* noise_cover_inject, noise_step). Densities are one-sided.
*
* The source: Gaussian values at knots nz_t apart, joined by a Catmull-Rom cubic (each point weighs
*   the four nearest knots; the curve passes through every knot with a continuous slope), a smooth
*   seeded curve. The knots come from a hash of the knot's count and two constants a source draws
*   from the run's seed (aunif), so each seed has its own noise and the same seed repeats it. A
*   two-stage sine hash of the knot's count gives two phases; acos(cos(2 pi y)) / pi turns one into
*   a uniform draw (no floor, so no term is written twice), and Box-Muller makes the knot's unit
*   Gaussian value from the pair (tests/test_noise_source.py runs the sources in ngspice and checks
*   their moments, whiteness and independence).
*   Why not trrandom: a held source is a breakpoint at every step, where ngspice cuts its time step
*   to a tenth and climbs back: about four time points a step, twice the run time of the same bench
*   with a smooth source at a step of nz_t (Design failures, 'CI timed out in the column sign-off').
*   Its density: the knots' sigma^2 through the Catmull-Rom kernel, whose transform over nz_t is
*   G(x) = sinc^2(x) (3 sinc^2(x) - 2 sinc(2x)) at x = f nz_t, is S(f) = 2 sigma^2 nz_t K(f nz_t) with
*   K = G^2, K(0) = 1: sigma = sqrt(S / (2 nz_t)) gives the one-sided density S at low frequency. Its
*   mean power is 57/70 of sigma^2 (1 at a knot, less between); the posts refer the rms to the knots.
*   A bench's time step must stay at or under nz_t / 2 (tran's maximum step, nz_tmax): the circuit
*   sees the source only at its time points, joined by straight lines, and at a step of nz_t whose
*   points fell between the knots the 1 nA run of the quiet bench at sf_cold delivered 0.876 of the
*   knots' rms (row noise_on_quiet; C at 6 pF, CI run of commit 60b82c5); at nz_t / 2 a point lies
*   within a quarter interval of every knot.
* nz_step: the knot spacing, from the comparator's band (the transfer |H| from a current at A to V(D),
*   -3 dB edges f_lo = 100 to 160 Hz and f_hi = 3.0 to 5.7 kHz over the corners and levels). The
*   source delivers the share int K(f T) |H|^2 df / int |H|^2 df of S over the band, which the noise
*   bench prints and its row noise_step keeps at 0.9 or more. At 60 us the least share is 0.944 at
*   sf_cold (the noise bench's spectra of that corner; 0.908 at 70 us). Raised-cosine joins needed
*   40 us for 0.93 (0.897 at 50 us), and every knot costs the simulator a time point or more.
*   The deck that includes this sets nz_div: 1 in every row, 4 for the quarter-step check (R10).
* nz_td: the sources start at 15 ms, 5 ms before the quiet bench judges FLAG (the band's lower edge,
*   100 to 160 Hz, settles in about 1 ms) and 6 ms before the inject bench's first window.
* The channel's own noise is the .noise runs' output density at D (the comparator's decision node)
*   of all the channel's sources, referred to A through the band's transfer |H| and averaged over the
*   band (its -3 dB edges f_lo to f_hi): S_own = int S_D df / int |H|^2 df.
* Quiet (photocurrent I): S = 2qI (1 + nz_k1 (I / 100 pA)^nz_x). The 1 is the photon shot noise; the
*   rest is the channel's own noise: at 100 pA mostly MP2's shot noise (the same 2qI) and the
*   comparator's own devices (MPM, MNT, MCL, cascodes). Those stay near 1.2 to 2.5 mV rms at D at any
*   light level, while the gain from A to D falls nearly as 1/I (the copy is of the contrast), so
*   referred to A they grow faster than I.
*   Measured k = S_own / 2qI at 100 pA, 1 nA, 5 nA, 10 nA: 5.8, 38, 153, 267 at tt; the largest
*   over the corners 6.7, 43.6, 162, 277 (sf_cold); nz_k1 = 8 and nz_x = 0.8 give 8, 50, 183, 318.
* Inject (dark; the injector's pedestal and code units carry I): S = 2qI nz_kinj for each unit group,
*   switched with its current; no photon noise. nz_kinj holds the units' own noise and the channel's:
*   measured 7.8 (pedestal) and 16.2 (pedestal and code 4) at tt, at most 18.1 over the corners.
* The noise bench checks that these cover its figures through the sources' share of the band.
.param nz_step=60u
.param nz_td=15m
.param nz_k1=8
.param nz_x=0.8
.param nz_kinj=21
.param nz_q=1.602176634e-19
.param nz_t={nz_step/nz_div}
* The source's functions. nz_v(x, a, b): the unit source at x = (time - nz_td) / nz_t knots: knots
* 0 and before hold 0, so it rises from 0 over the first intervals; a, b: the source's two seeded
* constants (a in 10 to 20, b in 0 to 1000). Arguments are bracketed in the bodies: ngspice puts a
* .func's arguments and its body in as text.
.func nz_fr(x) = ((x) - floor(x))
.func nz_y(k, a, b) = (43758.5453*sin((a)*(k) + (b)))
.func nz_g(k, a, b) = ((k) < 1 ? 0 : sqrt(-2*ln(1e-12 + acos(cos(6.283185307*43758.5453*sin(6283.1853*nz_y(k, a, b) + 0.3)))/3.141592654))*cos(6.283185307*43758.5453*sin(6283.1853*1.61803*nz_y(k, a, b) + 2.1)))
.func nz_cr(f, k, a, b) = (0.5*((f)*(-1 + (f)*(2 - (f)))*nz_g((k) - 1, a, b) + (2 + (f)*(f)*(3*(f) - 5))*nz_g(k, a, b) + (f)*(1 + (f)*(4 - 3*(f)))*nz_g((k) + 1, a, b) + (f)*(f)*((f) - 1)*nz_g((k) + 2, a, b)))
.func nz_v(x, a, b) = ((x) < 0 ? 0 : nz_cr(nz_fr(x), floor(x), a, b))
.csparam nz_tmax={nz_t/2}

* Seeded noise at node A: the constants the quiet and inject benches share (design review R10).
* They come from the noise bench (benches/noise.sp) at the five corners, and that bench checks at
* each corner that they cover what it measures (rows noise_cover_quiet, noise_cover_inject,
* noise_step). Densities are one-sided; a source holds a Gaussian value for nz_step (trrandom type 2)
* with sigma = sqrt(S / (2 nz_step)), whose density is S from DC to near 1 / (2 pi nz_step).
*
* nz_step: the hold time. The comparator's band (the transfer from a current at A to V(D)) reaches
*   f_hi = 3.0 to 5.7 kHz over the corners and levels; 1 / (2 pi f_hi) is 27.7 us at the widest
*   (sf_cold, 10 nA) and 20 us keeps room for a wider comparator (design review R10: about 20 us).
*   nz_div divides it: 1 in every row, 4 for the quarter-step check (design review R10).
* Quiet (photocurrent I): S = 2qI (1 + nz_k1 (I / 100 pA)^nz_x). The 1 is the photon shot noise; the
*   rest is the channel's own noise referred to A through the comparator's band: at 100 pA mostly
*   MP2's shot noise (the same 2qI) and the comparator's own devices (MPM, MNT, MCL, cascodes). Those
*   stay near 1.2 to 2.5 mV rms at D at any light level, while the gain from A to D falls nearly as
*   1/I (the copy is of the contrast), so referred to A they grow faster than I.
*   Measured k = S_own / 2qI at 100 pA, 1 nA, 5 nA, 10 nA: 6.6, 23.4, 64.1, 107 at tt; the largest
*   over the corners 7.6, 24.8, 70.2, 117.4; nz_k1 = 8 and nz_x = 0.6 give 8, 31.8, 83.6, 126.8.
* Inject (dark; the injector's pedestal and code units carry I): S = 2qI nz_kinj for each unit group,
*   switched with its current; no photon noise. nz_kinj holds the units' own noise and the channel's:
*   measured 8.6 (pedestal) and 14.0 (pedestal and code 4) at tt, at most 14.7 over the corners.
.param nz_div=1
.param nz_step=20u
.param nz_k1=8
.param nz_x=0.6
.param nz_kinj=16
.param nz_q=1.602176634e-19
.param nz_t={nz_step/nz_div}

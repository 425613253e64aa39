* Seeded noise at node A: the constants the quiet and inject benches share (design review R10).
* They come from the noise bench (benches/noise.sp) at the five corners, and that bench checks at
* each corner that they cover what it measures (rows noise_cover_quiet, noise_cover_inject,
* noise_step). Densities are one-sided; a source holds a Gaussian value for nz_step (trrandom type 2)
* with sigma = sqrt(S / (2 nz_step)), whose density is S from DC to near 1 / (2 pi nz_step).
*
* nz_step: the hold time, from the comparator's band (the transfer |H| from a current at A to V(D),
*   -3 dB edges f_lo = 130 to 160 Hz and f_hi = 3.0 to 5.7 kHz over the corners and levels). A source
*   held for T has the density S sinc^2(f T); over the band it delivers the share
*   int sinc^2(f T) |H|^2 df / int |H|^2 df of S, which the noise bench prints and its row noise_step
*   keeps at 0.9 or more. At 50 us (design review R10's longest step) the least share is 0.928
*   (sf_cold, 1 to 10 nA); 1 / (2 pi f_hi) would be 27.7 us. The cover rows count the share in.
*   The deck that includes this sets nz_div: 1 in every row, 4 for the quarter-step check (R10).
*   Each held step costs the simulator about four time points (it cuts its step to a tenth at every
*   breakpoint), so the run time grows as 1 / nz_t.
* nz_td: the sources start at 15 ms, 5 ms before the quiet bench judges FLAG (the band's lower edge,
*   130 to 160 Hz, settles in about 1 ms) and 6 ms before the inject bench's first window.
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
* The noise bench checks that these cover its figures through the held sources' share of the band.
.param nz_step=50u
.param nz_td=15m
.param nz_k1=8
.param nz_x=0.8
.param nz_kinj=21
.param nz_q=1.602176634e-19
.param nz_t={nz_step/nz_div}

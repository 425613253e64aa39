LECTO noise bench: the channel's own noise at node A, referred through the comparator's band
* Project bench (design review R10). One channel (lecto_channel) on its own bias cell (IREF 100 nA),
* the line pull-up, and the bench photodiode (50 fF; its current source IPH is noiseless, so every
* noise here is the channel's own: MP2, MP1, MPB, the bias lines, the injector, the comparator).
* Six cases, each a .noise run to D (the comparator's decision node, the starved inverter's input)
* and one to A, both referred to IPH, from 1 Hz to 10 MHz (default sparse solver: KLU breaks .noise):
*   1 to 4  photocurrent 100 pA, 1 nA, 5 nA, 10 nA, test lines low     (the quiet bench's levels)
*   5, 6    dark, pedestal on, code 0 (100 pA) and code 4 (300 pA)     (the inject bench's levels)
* benches/post/noise.py turns the spectra into the comparator's band (the A -> D transfer, from the
* D run's onoise/inoise), the step of the seeded noise sources, the channel's own noise as an
* equivalent white current density at A against 2qI, and checks that the constants the quiet and
* inject benches use (benches/inc/noise_a.sp) cover what it measured at this corner.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param iph=100p ped=0 code4=0
.include ../cells/lecto_core.spice
.include ../cells/lecto_pullup.spice
VDD vdd 0 {vdd}
IREF iref 0 100n
XB iref vbp vbn vbc vbi vdd 0 lecto_bias
XCH a ped 0 0 c2 vbp vbn vbc vbi line vdd 0 lecto_channel
XPU line vdd 0 lecto_pullup
CPD a 0 50f
IPH a 0 DC {iph} AC 1
VPED ped 0 {ped*vdd}
VC2 c2 0 {code4*vdd}
.option gmin=1e-14 abstol=1e-14 reltol=1e-4
.csparam vdd_set={vdd}
.control
set num_threads=1
echo "$&vdd_set" > stim.txt
set wr_singlescale
set wr_vecnames
* Each case: the .noise run to D, then to A, each run's spectra to a file (after destroy all,
* the spectral plot of the next run is noise1).
alterparam iph=100p
alterparam ped=0
alterparam code4=0
reset
destroy all
noise v(xch.xc.d) iph dec 40 1 10meg
setplot noise1
wrdata noise_d1.dat onoise_spectrum inoise_spectrum
destroy all
noise v(a) iph dec 40 1 10meg
setplot noise1
wrdata noise_a1.dat onoise_spectrum inoise_spectrum
alterparam iph=1n
alterparam ped=0
alterparam code4=0
reset
destroy all
noise v(xch.xc.d) iph dec 40 1 10meg
setplot noise1
wrdata noise_d2.dat onoise_spectrum inoise_spectrum
destroy all
noise v(a) iph dec 40 1 10meg
setplot noise1
wrdata noise_a2.dat onoise_spectrum inoise_spectrum
alterparam iph=5n
alterparam ped=0
alterparam code4=0
reset
destroy all
noise v(xch.xc.d) iph dec 40 1 10meg
setplot noise1
wrdata noise_d3.dat onoise_spectrum inoise_spectrum
destroy all
noise v(a) iph dec 40 1 10meg
setplot noise1
wrdata noise_a3.dat onoise_spectrum inoise_spectrum
alterparam iph=10n
alterparam ped=0
alterparam code4=0
reset
destroy all
noise v(xch.xc.d) iph dec 40 1 10meg
setplot noise1
wrdata noise_d4.dat onoise_spectrum inoise_spectrum
destroy all
noise v(a) iph dec 40 1 10meg
setplot noise1
wrdata noise_a4.dat onoise_spectrum inoise_spectrum
alterparam iph=0
alterparam ped=1
alterparam code4=0
reset
destroy all
noise v(xch.xc.d) iph dec 40 1 10meg
setplot noise1
wrdata noise_d5.dat onoise_spectrum inoise_spectrum
destroy all
noise v(a) iph dec 40 1 10meg
setplot noise1
wrdata noise_a5.dat onoise_spectrum inoise_spectrum
alterparam iph=0
alterparam ped=1
alterparam code4=1
reset
destroy all
noise v(xch.xc.d) iph dec 40 1 10meg
setplot noise1
wrdata noise_d6.dat onoise_spectrum inoise_spectrum
destroy all
noise v(a) iph dec 40 1 10meg
setplot noise1
wrdata noise_a6.dat onoise_spectrum inoise_spectrum
echo "noise_d1.dat to noise_a6.dat written"
.endc
.end

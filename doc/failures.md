# Design failures

Each failure met in building LECTO, newest last: what failed (figure, run), its cause, its fix.
"Signoff run 1" and "2" are the first issue's; "scratch" runs' files were not kept; "CI run of C" is
`.ci/run` on a clean clone of commit C. No run named: none was recorded.

## Issue: the whole column at typical

1. **The 50 pA step did not flag with C = 1 pF (tt).**
Failed: D peaked at 0.25 V against a 0.34 V trip (scratch run). Cause: D rested near 50 mV with MNC
and MNT in triode, 43 fF on D (scratch), not 3 fF. Fix: C = 2 pF, VBC 0.5 V; later the rest clamp MCL.

2. **The starved inverter had no bias in the comparator's ports.**
Cause: the plan's ports carry no pMOS bias. Fix: MPS, a copy of MPP on P, tracks I_p; in an event
the trip moves only n U_T ln x (about 11 mV).

3. **Phase margin 45 degrees at 10 nA with no wire load (tt).**
Failed: 44.7 deg at 10 nA, no wire (loop bench, scratch run; MP2 W=8 L=4). Cause: MP2's gate was
most of G's capacitance. Fix: MP2 W=4 L=2: 61.4 deg (scratch); now W=8 L=0.5, for V_A.

4. **The source-switched injector kicked node A by 54 to 151 mV (tt).**
Failed: A kicked 54 to 151 mV at the code edges (inject bench). Cause: about 1 fC of a unit's
channel charge reached A at each switching; floating sources leaked 3 to 8 pA from A. Fix: units
stay on, cascode switches steer their drains to A or VDD: A 1.0 mV, VBI 17 uV (signoff run 1).

5. **The kit's ss section has no solution for a 0.42/20 nfet at small V_DS.**
Failed: the injector's op at ss gave NaN. Cause: the ss section has no solution for W = 0.42, L over
about 19.4 um, |V_DS| under 0.05 V. Fix: units W=0.5 L=20 (comparator W=1), the VBC string L = 10.

6. **The injector's LSB missed by 25% at one seed in ten.**
Cause: IREF entered the chain through one W=2 L=2 pair (about 9% sigma). Fix: a four-unit W=2 L=8
diode and one copying unit (3%): 14.5% at worst of 10 seeds (signoff run 1, row inj_current_mm).

7. **Untrimmed, one channel in 80 flagged at rest (inject row, seed 10 of 10).**
Failed: rest offsets' sigma 4.9%, so 3 sigma exceeded theta = 1/8 (signoff run 1). Cause: the
MPP/MPM pair and the nMOS units together. Fix: theta = 1/4 (MNP 4, MNT 5 units of W=1 L=20): sigma
4.1% (signoff run 2).

8. **With theta = 1/4, code 1 missed in channels with a high rest offset, and one ss_cold channel never flagged (signoff run 2).**
Failed: code 1 missed at six seeds of ten, rest offsets 0.26 to 0.31. Cause: charge, not threshold:
D had to rise from 40 mV through MNC's and MNT's triode region (about 40 fF). Fix: the clamp MCL
holds D near 0.25 V at rest: 50 pA flagged at all five processes (scratch channel bench).

## Bench failures of the first issue

9. **The tolerance bench did not tighten gmin.**
Failed: T_R unchanged with gmin 1e-9. Cause: `reset` reloads `.option`. Fix: options after `reset`.

10. **A post script read the supply as a waveform.**
Failed: `echo "$&vdd"` after an analysis printed 1,409 numbers, the node vdd. Fix: `.csparam
vdd_set={vdd}`, echoed before any analysis.

11. **The inject bench ended on its last code edge.**
Failed: the post script stopped on an empty kick window. Cause: stop at 821 ms, the last edge.
Fix: 822 ms.

12. **The line bench read the recovery 37% short**
Cause: trtol 7 let the step grow through LINE's 70 ns recovery; the leakage drop was rounded. Fix:
trtol 1 (0.2% from a 2 ns fixed-step run), the drop taken from the vectors.

13. **The loop cannot be opened from the cell's ports.**
Cause: A joins MP2's drain and MP1's gate inside lecto_cmdiff. Fix: benches/loop.py copies the core
with MP2's gate on a probe node (Middlebrook's double injection), now in every channel.

14. **The headroom sweep timed out at fs_hot.**
Failed: a 992-point DC sweep past 30 minutes (signoff run 1). Cause: gmin stepping at every point.
Fix: seven levels, each with a point 2% above it (5.7 s); each point now checked as converged.

15. **The headroom loop lost its vectors.**
Cause: each `op` makes a new plot. Fix: each point appended to a file, figures by a post script.

16. **A small figure was taken for a missing unit prefix.**
Failed: signoff took the flag time (0.19 ms) and the leakage drop (0.01 mV) for mis-scaled figures.
Cause: its prefix check; both are right. Fix: listed in as_printed.

## Issue: the core drawn and extracted, with corners, mismatch and noise closed

17. **LVS saw an extra device for every dummy.**
Cause: netgen drops only a dummy with all terminals on one net. Fix: dummies wholly on the gate net.

18. **KLayout's li.5 and Magic's licon.7 failed on the tap strips' and guard rings' contacts**
Cause: li1 and tap edges too tight. Fix: tap strips 0.45 um, li1 0.33 um, no ring corner contacts.

19. **Magic's licon.9 with psdm.5a**
Cause: a poly contact needs 0.235 um to p+ diffusion. Fix: gate contacts 0.24 um above it.

20. **nsdm.2 necks**
Cause: blocks of different heights merged their implants. Fix: each implant covers its block.

21. **MP1's VSS ring was drawn n+ outside its well**
Cause: the ring's implant followed the device type. Fix: it follows the ring's net.

22. **Two channels of each core missed the flag at tt on the first extracted core**
Failed: D 47 fF, A 4.2 fF to C1_0, O2 and LINE (step bench, scratch run). Cause: D's devices in four
routing channels. Fix: D, N, M and A each meet in one channel, with free neighbour tracks.

23. **With MP1 in the pMOS row the VDD well left slivers**
Failed: nwell.1, nwell.2a, tap.10. Fix: a hole in the VDD well over MP1's band.

24. **The extracted bias moved when devices were split into fingers**
Failed: VBP 38 mV, VBC 29 mV (scratch extraction). Cause: W/2 fingers bin as other devices. Fix: one
strip of the schematic's W each.

25. **D carried 10 to 14 fF on the second pass**
Cause: D's and P's lanes side by side (5 to 7 fF), O1's jumper past D. Fix: separate blocks: 4.4 fF.

26. **Full-width dummies loaded P**
Failed: 0.05 V less of D's peak. Fix: W=0.5 dummies.

27. **A coupled 2.2 fF to cb_ped**
Cause: spines 0.54 um apart. Fix: rail shields beside A, P and M: 0.11 to 0.17 fF at most.

28. **VDD shorted to VSS**
Cause: a shared free track got shields on both rails. Fix: each free track drawn once.

29. **A layout-only fault patch did not run**
Cause: signoff extracts only a layout matching its schematic, so the patch stopped at LVS. Fix: the
patch changes the schematic and signoff redraws the core (`build = "make layout"`).

30. **The signoff probes of the drawn core's inner nets failed in the column benches**
Failed: "no such vector xcol.xk0.xch0.xc.d". Cause: signoff renames them only in cells the deck
instantiates. Fix: benches/inc/column_dut.sp instantiates the cores (held equal to lecto_column).

31. **The real threshold moved from 0.10 to 0.20 over the corners**
Cause: MNP at V_DS = V_P, MNT cascoded; MPP and MPM at other V_SD. Fix: MNP cascoded by MNPC, the
pair self-cascoded alike: θ 0.243 to 0.245 over the corners (scratch op runs).

32. **The P-node bench misread the copy gain**
Failed: 0.69 read, 0.37 true. Cause: the VCVS's current held the replica's gate displacement
current. Fix: the replica's channel current is read.

33. **With θ at its unit-count value the injector's code 1 missed**
Failed: 3 and 5 misses at seeds 1 and 2 (schematic, tt). Cause: copy gain 0.37, too near θ.
Attempts: the pair W=20 L=3 (0.40; 2 and 1 misses); with C 3 pF (0.43; 1 and 0, scratch runs);
MNP 9, MNT 11 (θ 0.209, spread no smaller, dropped).

34. **The block-bench servo of R12 locked up**
Failed: its gate settled at 8 V, gate-induced leakage carrying the current. Fix: V_SG held to 0 to
1.2 V, 10 pF on the drain.

35. **The drawn core did not flag a 50 pA step at any corner**
Failed: D 0.39 to 0.41 V against a trip of 0.39 to 0.50 V (second layout pass). Cause: D's wiring
(about 30 mV of peak a fF). Fix: C = 3 pF, MPS W=16 (a lower trip): flags at tt in 0.33 to 0.41 ms
(scratch `signoff sim` runs of commit d20e5e0).

36. **Channels 0 and 2 of the drawn core missed the flag at ss_cold**
Failed: D 0.496 V against 0.59 V (core sign-off, commit cacb67b). Cause: their MIMs over D's wiring.
Fix: over the injector rows; undone in commit a1ac0b5 (P's plate on the code lines).

37. **The step, weak and ratio benches timed out on the extracted core**
Failed: over 10 minutes (column run of commit 50f69f7, 8 runs at once). Cause: 2,400 elements.
Fix: 30-minute limits.

38. **`make pex` could not probe the extracted cores' inner nets**
Cause: no signoff to rename them. Fix: tools/sim.py renames xk0.xch0.xd.g to xk0.xch0_xd_g.

39. **A current source's TRRANDOM with a delay never started**
Failed: the quiet bench's noise read zero (scratch run). Cause: not traced. Fix: a voltage TRRANDOM
drives a VCCS; rows noise_on_quiet and noise_on_inject check a unit source.

40. **The seeded noise went stale when MP2 changed**
Failed: rows noise_cover_quiet and noise_cover_inject (277 times 2qI at A at 10 nA). Cause:
constants sized for the old MP2. Fix: re-sized: 1.08 at worst (ff_hot, runs of commit e11df37).

41. **V_A fell to 0.116 V at sf_cold and V_SG1 to 0.118 V at fs_hot**
Failed: rows headroom_va and headroom_vsg1 (R4). Cause: the lvt MP1's V_SG1 spreads 0.44 V from
sf_cold to fs_hot, so V_A(sf_cold) + V_SG1(fs_hot) is at most about 0.39 V against 0.45. Attempts
(schematic, five corners): MP2 W=8 L=1 (V_A 0.191 V); W=8 L=0.5 (0.255 V, kept); W=16 L=0.5 with
MP1 L=1.5 (both missed). headroom_vsg1 pending at 0.116 V.

42. **A 20 us noise hold timed out**
Failed: quiet over 10 minutes at tt. Cause: four time points a hold. Fix: 50 us holds, a row asking
90% of the density in the comparator's band (0.928 at worst).

43. **The whole-band equivalence of the noise was wrong**
Failed: a 25 us hold gave 52% of the power at 10 nA. Fix: densities over the comparator's band.

44. **CI timed out in the column sign-off**
Failed: not done at 120 minutes (the issue's last landing attempt). Cause: about 25 ms a point on
the extracted column, more under load, and a breakpoint at every noise hold. Fix: Catmull-Rom noise
with knots 60 us apart, KLU, longer steps, jobs side by side: 134 minutes before them (CI run of
0a295a0), 73 after (CI run of 13713be), 35 in the CI run of be746c8 (aim 45).

45. **A random .param is drawn anew at every use.**
Failed: two values in one expression. Fix: a second .param holds the draw; .func bodies bracketed.

46. **The injector's code 1 missed at every seed**
Failed: 1 to 5 misses a seed (CI runs of 0a295a0 and 13713be), D 0.29 to 0.48 V against a 0.4 to
0.5 V trip. Causes: **Wiring (channel 2's weak packet).** P's plate over the injector rows (fix in
commit a1ac0b5: MIMs over the MPP/MPM row, quiet routing; 25 of 80 still missed, scratch); and
**Mismatch against a small packet.** I_p τ x (1 − u + u ln u), u = θ/x: a channel misses once θ
passes 0.74 x, 1.2 sigma. Met with C = 6 pF.

47. **A 1.2 nA step undershot two or three times**
Failed: row undershoot, every corner (CI runs of 0a295a0, 13713be). Cause: 59.4 deg and unequal
wiring at P. Fix: the quiet layout and the W=20 L=3 pair: 61.1 deg, 0 undershoots (scratch).

48. **VBI dipped by up to 555 uV after a code edge**
Failed: vbi_kick 555 uV against 360 (CI runs of 0a295a0, 13713be). Cause: VBI's bars beside the
steered drains, code lines into vh. Fix (commit a1ac0b5): no VBI bars, vh quiet: 169 uV (scratch).

49. **A flag at ff_hot began with a 2.5 us glitch**
Failed: flag_width 0.00245 ms (CI run of 61bc2fa). Cause: O1 coupled 3.0 fF to LINE, a loop the
solver crossed and undid. Fix: O1 a quiet net (0.1 to 0.2 fF): flags 1.17 ms wide (scratch).

50. **Theta's spread sits at the 5 sigma line**
Failed: theta_sigma 0.045 at sf_cold, 0.044 at ss_cold, against 0.04 (CI run of 59a1941). Cause:
the spread itself (0.050 in a one-comparator replica, scratch); each layout redraws the seeds, which
moves a run's figure by about 16%. Attempts: more units, a W=30 pair (0.042), longer units (no kit
bin past L = 20 um), series units (below). Open (pending).

## Issue: the model, the self-test sequencer with its OpenROAD flow, and the datasheet

51. **The flow's final metrics gave no corner's own slack**
Failed: the bench refused a clean run (first run of flow/run.sh). Cause: the metric is the worst
corner's, rounded. Fix: flow/corner_slack.tcl writes each corner's slack.

52. **A pure exponential MP2 missed the transistors by 11% over 80 pA to 10 nA**
Failed: tr_err_pct 5.9 (model bench at tt, scratch). Cause: slope factor 1.31 to 1.66. Fix: the EKV
form: tr_err_pct 0.21.

53. **The comparator's fitted threshold fell to 0.17 against 0.236 at rest**
Failed: θ fitted 0.174 (the same runs). Cause: part of a trip time is the inverters'. Fix: a fitted
lag (18 us at tt), θ at its rest value: within 13%.

54. **The test mode's first runs ended in a time reversal**
Failed: "time reversal" at DONE (testmode at tt, 2026-12-21). Cause: d_cosim's 1 ns output delay
cut analog steps. Fix: 50 us, the largest step: clean runs, map 255.

55. **Design review R3's planted fault is not caught**
Failed: map 255 with c1_unit_removed (testmode at tt, 2026-12-21): code 2 then steps 50 pA and
trips. Cause: trip or no trip cannot see a group that lost part of its weight. Fix: none (it needs a
window that trips only with the whole group); both C1 units removed give map 238. Open (pending).

56. **Series units did not halve theta's spread**
Failed: 0.0317 against the cell's 0.0328 at sf_cold (four ten-seed draws, schematic scratch runs
of commit b3a87fb). Cause: the MPP/MPM pair holds 0.0155 of the 0.0311; the units' 0.0081 fell to
0.0016. Not merged (2,760 um2 more gate a core); open (pending).

57. **The flow stopped in CI at the floorplan**
Failed: "No rule to make target" (CI run of d5b6e08). Cause: `make -j3` flags reached the flow.
Fix: flow/run.sh unsets them: 275 s, slack positive (scratch).

## Issue: the drawn core's area (project row core_area, the plan's 10,000 um2)

58. **A denser core reached 36,677 um2, not 10,000, and cost the injector's margin; not merged**
Failed: 36,677 um2, code 1 missed 13 of 80 against 8 (worktree runs of 038c496). Cause: devices
need about 5,800 um2 and the MIMs 6,084 at 3 pF, so 10,000 um2 puts the MIMs over shielded rows; one
shield took D's peak from 0.728 to 0.652 V (core_step at tt). Fix: none. Open (pending core_area).

## Issue: the injector's code 1 (locked row injector)

59. **The injector's code 1 met with C at 6 pF**
Failed: 8 of 80 misses at 3 pF (CI run of 038c496). Cause: θ near the copy gain in one channel in
ten. Fix: C = 6 pF: no miss, least D peak 0.544 V (CI runs of 60b82c5, be746c8). Costs: 53,666
against 45,870 um2, phase margin 59.0 against 61.1 deg, a flag pulse of 2.5 ms against 0.94.

60. **The quiet bench's noise fell to 0.876 of its rms in one run**
Failed: noise_on_quiet 0.876 (sf_cold, CI run of 60b82c5). Cause: steps as long as the knot
spacing. Fix: half of it: 0.987 (scratch).

## Issue: a real scene (design review R16 to R19)

61. **A brighter step after a darkening was lost (R16)**
Failed: no flag for a +50 pA step 1 ms after a fall from 10 nA to 100 pA at tt and ss_cold, and
after a fall from 1 nA (dark bench on the cells of 4566e4d, schematic: flag_ms 1000 at every
corner, P 66 to 162 mV above rest 1 ms after the fall). Cause: a darkening lifts P by alpha n U_T
ln(ratio) and turns MPP off; only MNP's 80 pA into 6.3 pF brought P back, 13 mV/ms. Fix: a recovery
leg on P, closed around D's clamp (notes 64 to 67 for its form).

62. **A darkening raised the flag at ff_hot (R17)**
Failed: every fall from 10 nA to 100 pA tripped its channel about 0.1 ms later (dark bench on the
cells of 4566e4d, ff_hot: 3 false flags). Cause: MPS, the starved inverter's source, had its gate
on P; P rose, MPS turned off and MNI's leakage at D's rest pulled O1 low. Fix: MPS on VBP (W=0.5
L=8, a few nA whatever P does).

63. **D rested 0.06 to 0.10 V under the trip at ff_hot (R18)**
Failed: trip minus D's rest 0.057 to 0.104 V at ff_hot over 10 seeds (trip bench, cells of
4566e4d, schematic). Cause: MPS had been resized and the trip (0.39 V at ff_hot) not re-measured.
Fix: MPS on VBP, MNI L=2: trip 0.44 to 0.57 V over the corners (DC sweep), D rests 0.15 to 0.19 V.

64. **A leg that switched on above rest lost the step after a darkening**
Failed: with a knee 4.7 mV above rest, P was still 4.9 mV high 1 ms after a fall from 1 nA and the
step's D peaked at 0.33 V, no flag (scratch, schematic, tt). Cause: under the knee only MNP moved
P (tau 1.4 ms), and the step's 13 mV at P went into that residue. Fix: the leg carries part of P's
rest current, so it holds P's rest itself and has no dead zone.

65. **A leg that carried all of P's sink shrank the packet**
Failed: D peaked at 0.59 against 1.04 V for a 50 pA step at tt (scratch). Cause: a brightening
turns the leg off, so P lost its whole sink and came back faster. Fix: a floor of MNP units on P
beside the leg (now 3 units of P's 4).

66. **The leg's loop rang on the drawn core and flagged a darkening at ff_hot**
Failed: with 20 pA comparator units, P undershot its rest by 8 to 11 mV after a fall from 10 nA
and three quiet windows flagged at ff_hot (dark bench, extracted core of commit 7ac177a). Cause:
the leg's nodes F and H carry 25 to 35 fF of drawn wiring (extraction), and at 12 to 36 pA they
were poles near the loop's crossover, which the 1.5 nA the leg must pull in the dark sets near
150 us (a loop gain near 18; lower gains recovered too late at ss_cold). Fix: units at 100 pA (VBN
fed 1 nA) and a loop gain of 4: F, H and D are poles near 10 us; P undershoots 0.15 mV (dark bench,
extracted, ff_hot, commit 4cee431).

67. **With a two-unit floor at 100 pA units the drawn core's D barely reached the trip**
Failed: D peaked at 0.53 to 0.55 V against a 0.54 V trip at tt, one channel missed, the pulse under
1 us (step bench, extracted, commit 4cee431). Cause: P's faster rest (0.4 nA) and the leg's 180 pA
leaving with a brightening shortened the packet; MNI at L=4 set a high trip. Fix: a floor of 3
units (the leg 65 pA at rest) and MNI L=2: D peaks 0.81 to 0.84 V at tt and 0.64 to 0.66 V at
ss_cold, flags in 0.10 and 0.15 ms (step bench, extracted, commit 62314ba).

68. **Theta's spread from the leg's mirror**
Failed: theta's relative sigma 0.16 (theta_var_rel 0.024, 10 seeds, tt, extracted, signoff sim)
with MPF/MPG at W=1 L=2. Cause: the MPF/MPG ratio sets theta, and 2 um2 pMOS units mismatch by
about 10%. Fix: W=2 and 3.2, L=4: theta_var_rel 0.005 to 0.010 over the five corners (theta bench,
10 seeds, extracted; the same leg at 20 pA units, commits 7ac177a to 4cee431).

69. **C at 3 pF: the leg's loop rang or recovered too late**
Failed: with C at 3 pF the step 1 ms after a fall from 10 nA was lost at tt, ff and fs with a loop
gain of 18 (P ringing 2 to 4 mV), or at tt, ss and sf with a gain of 6 (P 4 to 10 mV high at 1 ms);
4.5 pF passed (scratch, schematic, 20 pA units). Cause: the crossover that the dark current sets,
about I_dark / ((C + C_P) n U_T), doubles as C halves, against the same inner poles. Fix: C stays
6 pF; the issue's aim of 3 pF is missed.

70. **One MNT unit removed no longer zeroes theta (design review R6's patch)**
Failed: with one of channel 0's seven MNT units on VSS its theta is 0.226 against 0.214 at tt
(scratch operating points, schematic), so quiet and step cannot fail. Cause: the leg sets the
clamp's current and takes up the lost unit: the fault that R6 planted is what the leg is for. Fix:
none to the design; a second patch cuts MNT's sink off D (MNC's gate on VSS), the stuck FLAG R6
asks the rows to see; the first stays a listed miss (signoff/pending).

71. **Code 1 missed in 5 of 64 trials with ten MNT units at 100 pA**
Failed: the injector's code 1 missed in one or two channels at 4 of 8 seeds, D peaking at 0.33 to
0.49 V (inject bench, extracted core of commit 62314ba, tt, a partial run). Cause: P's rest of 0.4 nA
made its high-pass fast (copy gain 0.36 to 0.38 against theta 0.23 to 0.25), so the weakest
channels' packets were short. Fix: seven MNT units, a floor of two, three MPG copies (P's rest
0.29 nA, the leg's loop gain near 7): 0 misses at all 10 seeds, the least code-1 peak of D 0.56 V
(CI run of commit 015b068).

72. **A 50 mV VDD rise flags with this issue's comparator (supply_step)**
Failed: the largest 10 us VDD rise with no flag is 30 mV at every corner, against 70 mV before; a
50 mV rise raises FLAG 20 us later, D peaking at 0.69 to 0.72 V at tt (CI run of commit 015b068).
Cause: not isolated (a reading, not measured): the comparator now trips on a smaller relative rise (theta
0.21, a trip of 0.44 to 0.57 V reached with a larger packet), and a VDD rise lifts MPP's and MPM's
V_SG until P follows. Fix: none yet (pending).

73. **The noise source no longer covers the comparator's band (noise_step)**
Failed: the seeded source's knots, 60 us apart, deliver 0.58 of its density over the comparator's
band at sf_cold against 0.9 (CI run of commit 015b068). Cause: P's rest current rose from 80 pA to
0.29 nA, so the comparator's band widened about 3.6 times. Fix: none yet (pending); knots about 25 us
apart would cover it, at about twice the noisy benches' run time.

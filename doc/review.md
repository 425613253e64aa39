# Design review table

The findings of the design reviews of LECTO (R1 to R10 on the plan, R11 to R15 on the first landed
column, R16 to R21 on the drawn column), each with the run or test that closes it and its state. Runs are named by commit and date:
"the CI run of commit C" is `.ci/run` on a clean clone of commit C (shared/ read-only beside it,
empty HOME): pytest, `signoff run signoff/lecto_core.toml` and `signoff run signoff/lecto.toml`,
every row on the extracted core at the five corners. The figures below are from the CI run of commit
be746c8 (2026-12-21, with C at 6 pF) unless another run is named; before it, with C at 3 pF, those of
commits 038c496 and 59a1941 (2026-12-21, the same figures), 13713be and 0a295a0. "Scratch runs" are `signoff sim
signoff/lecto.toml BENCH --corner C` runs of 2026-12-21 on the extracted core, named with bench and
corner; "pytest" is `make pytest` (tests/). The second review's cases are in the review cases file
(case 1 is row S1 here). R16 to R19 are closed by the comparator of the issue "LECTO in a real scene" and its benches (dark,
trip, seeds_step, seeds_code1, replica), with the figures of the CI run of commit 015b068 (2026-12-22).

| id | finding | run or test that closes it | state |
|---|---|---|---|
| R1 | copy gain at P too small with matched mirror units | P-node bench `pnode.x_50p`, project row copy_gain (at least 0.3) | closed on the extracted core: 0.440 at worst (ss_cold) to 0.468 with C at 6 pF (0.403 to 0.418 at 3 pF). The first issue's figure (0.69) was a misreading (Design failures, 'The P-node bench misread the copy gain') |
| R2 | the pulse is a charge packet; D's capacitance | step bench prints `d_peak_v`, `o2_peak_v`, `line_min_v`, `flag_width_ms` per channel, the inject bench the same in each code-1 window, the core bench D's peak; rows flag_width, line_margin; `pnode.q_min_fc` | on the extracted core: flag_width 2.46 ms at worst (fs_hot), line_margin 0.419 V at worst (sf_cold), every channel flags a 50 pA light step at every corner. In the CI run of commit 61bc2fa one flag at ff_hot began with a 2.5 us glitch (O1 coupled to LINE), fixed by O1's routing (Design failures, 'A flag at ff_hot began with a 2.5 us glitch'). At 3 pF the injector's code-1 packet was too small under mismatch (8 of 80 trials missed); with C at 6 pF every trial trips, the least code-1 peak of D 0.54 V (Design failures, 'The injector's code 1 met with C at 6 pF') |
| R3 | code 2 stepped from code 1 becomes the weakest step | inject bench plays 10 ms at code 0 then 15 ms at the code, flags latched in the last 15 ms; the self-test sequencer rtl/lecto_selftest.sv with its RTL bench (row selftest_rtl) and under d_cosim with the extracted column (testmode bench, rows testmode_pass and testmode_done); [[fault]] c1_unit_removed (one of channel 0's two C1 units without its drain, in the drawn core) and c1_units_removed (both) on row testmode_pass | the sequence is built as planned and the pass map is all ones at tt (CI run of commit be746c8) and at ff_hot (`make testmode CORNER=ff` on that run's clean clone, 2026-12-21; also on that of commit 038c496, C at 3 pF). The planted fault of this finding is **not caught**: with one C1 unit left, code 2 steps 50 pA, code 1's step, and trips (D 1.200 V in the fault's run in the CI run of commit be746c8), so the map stays 255; a trip-or-no-trip test of steps from the pedestal can't see a group that lost part of its weight (Design failures, 'Design review R3's planted fault is not caught'; pending lecto:faults:c1_unit_removed). With both units removed the map is 238, bits 0 and 4 cleared: the drawn core serves both cores, so a layout fault sits in channels 0 and 4. Open |
| R4 | MP1's body effect and V_A headroom | headroom bench: project rows headroom_va, headroom_vsg1, follower_gain at every corner | V_A met on the extracted core: 0.255 V at sf_cold; follower gain 0.972 at worst. V_SG1 at fs_hot 0.116 V after three recorded attempts: the lvt MP1 spreads 0.44 V from sf_cold to fs_hot, and no sizing holds both rows (pending headroom_vsg1, with the analysis) |
| R5 | phase margin at 10 nA with the least C_A | loop bench at 100 pA and 10 nA, 0 and 20 fF of pixel wire on top of the 50 fF photodiode, every printed case judged; it breaks MP2's gate inside the (extracted) core's netlist | closed on the extracted core: phase margin 60.1 degrees at tt, 59.0 at worst (fs_hot) against the limit of 50; the issue's aim of 60 is missed by a degree at ff_hot and fs_hot since C went to 6 pF (62.1 and 61.1 at 3 pF); undershoot 0 at every corner, with 0 and 20 fF of wire (the CI runs of commits 13713be and 0a295a0 had 2 to 3; Design failures, 'A 1.2 nA step undershot two or three times'). The bench now breaks every channel in turn (the drawn column's lesser notes, below) |
| R6 | quiet counted edges; flag_50p never checked FLAG low; NaN for a missing flag; O_R with n of V_A | meas/figures.py with pytest; [[fault]] mnt_unit_removed on rows quiet and flag_50p_tt, a redrawn core (channel 0's last MNT unit's drain on VSS, `build = "make layout"`) | closed on the extracted core: with the fault quiet gives 5 false flags at tt, ss_cold, ff_hot and sf_cold, and the step bench finds no flag of channel 0 at tt (faults check); pytest passes |
| R7 | mismatch invisible: equal seeds, m copies, zero junction areas | inject bench's `rest_vd_mv` fingerprint per channel and seed; tests/test_lint.py | closed: lint passes on every cell (pytest) |
| R8 | sf and fs are the pMOS extremes; plain runs load nominal R and C | five locked corners; `make sim` assembles high or low R and C and prints the MIM density and C it used | closed: `make sim` prints the corner's MIM density and C (6.119 pF at tt) |
| R9 | gate switching of the injector would kick VBI | the unit gates stay on VBI; inject bench prints both kicks at each code edge, rows vbi_kick and a_kick | closed on the extracted core: VBI's kick 169 uV against 360 uV, A's 1.65 mV against 2 mV (tt). The earlier 555 uV (CI runs of commits 13713be and 0a295a0) came from the drawn core's couplings to the injector's nodes (Design failures, 'VBI dipped by up to 555 uV after a code edge') |
| R10 | noise run time | seeded noise at every node A in the quiet and inject benches, sized from the noise bench's .noise runs; rows noise_cover_quiet, noise_cover_inject, noise_step, noise_on_quiet, noise_on_inject; the quarter-step decks benches/quiet_quarter.sp and benches/inject_quarter.sp. The source is a smooth seeded curve through Gaussian knots 60 us apart (Catmull-Rom joins, no breakpoints), which replaced held trrandom steps when CI timed out; tests/test_noise_source.py checks it in ngspice | built. The noise rows met at the five corners (noise_cover_quiet 1.255 at ff_hot and fs_hot, noise_cover_inject 1.446 at ff_hot, noise_step 0.952 at sf_cold, noise_on_quiet 0.987), quiet 0 false flags at every corner. tran's maximum step is half the knot spacing since one quiet run saw 0.876 of the source's rms (Design failures, 'The quiet bench's noise fell to 0.876 of its rms in one run'). Quarter-step check of the source (scratch runs at commit 13713be): quiet at tt, knots 15 us, 0 false flags, the same verdict; the inject bench's at its nominal, knots 15 us: 2 misses of code 1 against 1 at 60 us, the same verdict (row missed); its seeds were not run at the quarter step, nor was the check repeated on the later layout. Run times: the CI run of commit be746c8 took 35 minutes (its column's rows 22, its faults 13), with a schematic run sharing the machine In the CI run of commit 015b068 the comparator's band has widened (P's rest 0.29 nA): noise_step is 0.583 at sf_cold against 0.9, missed and pending (the knots would need about 25 us); the noise rows that use the source are met |
| R11 | real θ 0.10 to 0.20 over corners, 3.4 sigma at ff_hot | θ set by counts: since design review R16 the comparator's recovery leg holds the clamp's current, so θ = I_MCL / I_MPM is set by the counts of MNT and MNR and the MPF/MPG ratio, not by the MPP/MPM pair; theta bench (replicas of MCL and of an MNT unit on copies of the nets' voltages, the copy's current by Kirchhoff at D), rows theta_mean (0.2 to 0.3) and theta_sigma (pooled variance over squared mean at most 1/25) over 10 seeds at every corner | closed in the CI run of commit 015b068: theta_mean 0.213 (fs_hot) to 0.229 (sf_cold), means of 10 seeds; theta_sigma 0.0041 to 0.0059 against 0.04 at the five corners (it was 0.045 at sf_cold, four attempts, before the leg; Design failures, 'Theta's spread from the leg's mirror') |
| R12 | O_R with n from the channel's own levels hides leakage at A | n from a block device of MP2's size at MP2's V_SD, forced to I_S and I_F in the same deck; n outside 1 to 2 refused; [[fault]] leak_a0_60p (60 pA at A of channel 0) on row o_r | closed on the extracted core: O_R 1.016 to 1.048; the fault is caught (channel 0 with the leak 0.666 at worst, fs_hot; not caught in that of commit 13713be, whose channels read 1.07 to 1.09, more overshoot at A) |
| R13 | a flag on the darker return edge passed flag_50p | steps held 20 ms; meas.figures.channel_flag_time counts a flag only before the return edge, with the stepped channel's D and second inverter up and no other channel's; pytest on three generated cases (tests/test_channel_flag.py); the post log names the channel | closed: pytest passes (135 tests) |
| R14 | a fast VDD rise fires every channel | supply bench (benches/supply.sp): 100 pA a channel, no light change, VDD rising by 10 to 150 mV in 10 us, each held 10 ms; project row supply_step (the largest rise with no flag, every smaller one quiet too: at least 50 mV, the stated tolerance) at the five corners; the datasheet's supply-step plot | closed for the datasheet, with no design change: the largest rise with no flag is 70 mV at tt, ff_hot and sf_cold, 100 mV at ss_cold and fs_hot (the schematic: 50 mV at ff_hot, 70 elsewhere, in the schematic run named in the datasheet); with C at 3 pF it was 70 to 120 mV (CI run of commit 038c496). The first landed column's reading (+100 mV firing all eight channels at tt) no longer holds: since the comparator's pairs sit at equal drain voltages and D is clamped (R11), D peaked at 0.43 V at tt for +100 mV with C at 3 pF, under the trip In the CI run of commit 015b068, with the comparator of design review R16 to R19, the largest quiet rise is 30 mV at every corner (a 50 mV rise flags 20 us later): supply_step missed, pending, a regression of that issue |
| R15 | the least flagged step lies between 25 and 50 pA | the weak bench (stretch row flag_20p) and the contrast bench (steps of 20 to 75 pA on 100 pA, one channel each; project row least_step, at most 50 pA, tt); the datasheet's plot of flag time against the step | closed for the datasheet: the least flagged step is 40 pA at tt (35 pA leaves D at 0.441 V, unflagged; 40 pA flags in 0.328 ms; 35 pA on the schematic; 45 pA with C at 3 pF, CI run of commit 038c496); the stretch row flag_20p stays missed and listed |
| lesser | comments the runs contradicted; injcur's units; the VBC string's W; settle at one wire load; the loop bench's schematic channel | comments re-measured (comp helper's scratch runs); injcur's units W=1; VBC pMOS W=0.5; settle at 0 and 20 fF; the loop bench reads the core under test | closed in the cells and benches |
| R16 | a brighter step 1 to 15 ms after a darkening (10 nA or 1 nA to 100 pA) is lost: P sits high and MPP off until I_p brings P back | the recovery leg on P (MCL through MPF, MPG copies into H against MNR, MNH/MNX pull P; a floor MNP beside it); bench `dark`: project rows dark_recovery (a +50 pA step on 100 pA 1 ms after falls from 10 nA and from 1 nA flagged within 20 ms, tied to its own channel) and dark_recovery_aim (1 ms, stretch) | closed in the CI run of commit 015b068: the step after each fall flags in 0.080 to 0.121 ms at the five corners (the aim of 1 ms met); on the cells of commit 4566e4d no such step flagged at any corner (Design failures, 'A brighter step after a darkening was lost (R16)') |
| R17 | a darkening from 10 nA to 100 pA trips every channel at ff 70 C 1.98 V (extracted core): MPS follows P off while MNI leaks | MPS on VBP (not on P); the leg keeps P from undershooting after the recovery; bench `dark`: project row dark_quiet (falls of 10 nA and 1 nA to 100 pA and of 10 nA to 1 nA raise no flag and no channel's second inverter) | closed in the CI run of commit 015b068: 0 false flags at the five corners (3 at ff_hot on the cells of commit 4566e4d; 3 on the core extracted from commit 7ac177a, where the leg's loop rang: Design failures, 'The leg's loop rang on the drawn core and flagged a darkening at ff_hot') |
| R18 | D rests 83 mV under the starved inverter's trip at ff_hot (schematic DC; 0.155 to 0.223 V at the other corners) | MPS on VBP, MNI L=2, D resting at 0.15 to 0.19 V; bench `trip` (a current ramp into D, trip = D where O1 falls through VDD/2): project row trip_margin (at least 0.15 V, every channel, 10 seeds, five corners); project row quiet_seeds (quiet over 10 seeds at ff_hot); D_TRIP and the comparator's comments from measured figures | closed in the CI run of commit 015b068: trip_margin 0.242 V at worst (ff_hot; 0.306 to 0.372 V at the other corners); quiet_seeds 0 false flags over the 10 seeds at ff_hot |
| R19 | the weakest 50 pA or code-1 channel about 2.5 sigma from a miss at ss_cold, with no seeds run at a cold corner | the copy as two MPP-size units against MNT (twice the packet at the same C); bench `seeds_step`: project row flag_50p_seeds (every channel at once, 10 seeds at ss_cold and sf_cold); bench `seeds_code1`: project row code1_seeds (10 seeds at ss_cold and ff_hot); bench `replica`: rows replica_draws (20 runs of 50 seeded draws a corner: 1,000 draws) and replica_margin (the weakest draw's x − θ over the run's sigma of x − θ, at least 5, stretch) | CI run of commit 015b068: flag_50p_seeds met (0.210 ms at worst, least D peak 0.70 V, ss_cold); code1_seeds met, no miss in the 20 runs (160 channel trials); replica_draws met (1,000 a corner); replica_margin 5.24 sigma at worst (sf_cold; 5.2 to 14.9 over the 100 runs): the issue's aim of 5 met. C stays 6 pF: the issue's aim of 3 pF is missed (Design failures, 'C at 3 pF: the leg's loop rang or recovered too late') |
| R20 | the core is 53,666 um2 against the plan's 10,000 | project row core_area (at most 10,000 um2) with DRC, LVS and every row met on the extraction | open, for the next issue (the dense core) |
| R21 | the matching is drawn in part (MPP/MPM an A-B pair, no tail around MP0, injector groups off centre), and the README called it interdigitated and common-centroid | the layout picture and the script's placement, read at the next review; the extracted bias and θ rows | open, for the next issue (the dense core). The README and the design notes no longer call the drawn matching interdigitated or common-centroid |
| lesser (drawn column) | the headroom bench's `op` points were not checked as converged; the loop bench broke channel 0 only; the θ bench's replica of MPM has the nominal device, not MPM's mismatch draw; no metal-5 light shield; a supply-step tolerance of 50 to 70 mV; R3's planted fault unseen by any trip-or-no-trip rule | headroom: ngspice's transient-op fallback off, each point checked as a solution that falls with the photocurrent on MP2's slope, else the failing -1 for every figure and exit 1 (benches/post/headroom.py; tests/test_headroom.py on synthetic points and on the bench's own loop in ngspice on a stand-in channel); loop: every channel broken in turn, each case's margin printed under pm_deg | headroom closed: tests/test_headroom.py passes (8 tests), and `signoff sim signoff/lecto.toml headroom --corner sf_cold --schematic` (2026-12-22) gives the same figures as before the check (V_A 0.2548 V, follower gain 0.9793). Loop closed on the schematic and on the core extracted from commit 4566e4d at fs_hot (`signoff sim ... loop --corner fs_hot`, with and without `--schematic`, 2026-12-22): 58.57 deg at worst on the schematic, every channel alike; 59.00, 59.21, 59.19 and 59.15 deg in channels 0 to 3 extracted; not yet at the other corners. In the CI run of commit 015b068 the loop bench broke every channel at the five corners: 54.9 deg at worst (fs_hot), 55.9 deg at tt (59.0 at worst before this issue's comparator). The θ bench now reads the copy's current as MNT's less MCL's (Kirchhoff at D), so the copy's own mismatch draw is in the figure: closed (MCL's own draw against its bench replicas remains, about 4% of θ, on the high side). The light shield stays open for the dense core; the supply step stays at 50 mV as the row's tolerance (30 mV at every corner in the CI run of commit 015b068 against 70 mV before this issue's comparator: supply_step is missed and pending); R3's fault stays a listed miss |
| S1 | no row checked the injector's absolute currents | injcur bench, rows inj_current (every corner) and inj_current_mm (10 seeds) | closed on the extracted core: 4.85% at worst over the corners (ff_hot), 14.9% over the seeds |

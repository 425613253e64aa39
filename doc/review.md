# Design review table

The findings of the design reviews of LECTO (R1 to R10 on the plan, R11 to R15 on the first landed
column), each with the run or test that closes it and its state. Runs are named by date and commit:
"the first issue's run" is the first issue's signoff run of 2026-12-20 at commit e8255c4 (schematic);
"the core run" is `signoff run signoff/lecto_core.toml` of 2026-12-21 at commit 50f69f7 (DRC, LVS,
pex and the core bench at the five corners, on the extracted core); "the targeted runs" are
`signoff sim signoff/lecto.toml BENCH --corner C` runs of 2026-12-21 at commit e11df37 (the same
design) on the extracted core, named with their bench and corner. A whole `signoff run
signoff/lecto.toml` of this design did not finish within the session (the README says which rows
it leaves unjudged); "pytest" is `make pytest` (tests/). The second review's cases are in doc/design_review.rst
(case 1 is row S1 here). Rows R1 to R10 keep their first-issue state where the drawn-core run did not
judge them again, and say so.

| id | finding | run or test that closes it | state |
|---|---|---|---|
| R1 | copy gain at P too small with matched mirror units | P-node bench `pnode.x_50p`, project row copy_gain (at least 0.3) | closed on the schematic in the first issue's run, whose figure (0.69) was a misreading: the bench read the replica's gate current too (doc/failures.md item 32); the true copy gain was 0.37, and 0.43 at tt with C = 3 pF and the W=20 L=3 pair (schematic, helper's scratch run). Not judged on the extracted core this session |
| R2 | the pulse is a charge packet; D's capacitance | step bench prints `d_peak_v`, `o2_peak_v`, `line_min_v`, `flag_width_ms` per channel, the inject bench the same in each code-1 window, the core bench D's peak; rows flag_width, line_margin; `pnode.q_min_fc` | on the extracted core: the core bench flags every channel at the five corners with D at 0.56 to 0.81 V (core run); the step bench at tt gave FLAG pulses of 1.04 to 1.50 ms with the earlier MIM placement (scratch run, item 35). The drawn D carries 4.4 fF of wiring (item 25) |
| R3 | code 2 stepped from code 1 becomes the weakest step | inject bench plays 10 ms at code 0 then 15 ms at the code, flags latched in the last 15 ms | closed for the bench. The d_cosim test mode and its planted C1 patch come with the sequencer (pending: lecto_selftest, selftest_c1_fault) |
| R4 | MP1's body effect and V_A headroom | headroom bench: project rows headroom_va, headroom_vsg1, follower_gain at every corner | V_A met since MP2 is W=8 L=0.5 (0.255 V at sf_cold, schematic, noise helper's scratch runs); V_SG1 at fs_hot 0.116 V after three recorded attempts: the lvt MP1 spreads 0.44 V from sf_cold to fs_hot, and no sizing holds both rows (pending headroom_vsg1, with the analysis) |
| R5 | phase margin at 10 nA with the least C_A | loop bench at 100 pA and 10 nA, 0 and 20 fF of pixel wire on top of the 50 fF photodiode, every printed case judged; since this issue it breaks MP2's gate inside the (extracted) core's netlist | closed on the extracted core: 60.3 degrees at tt, 59.4 worst (fs_hot), 59.6 at ff_hot (targeted loop runs at the five corners); the aim of 60 degrees is missed by 0.6 at the two hot corners |
| R6 | quiet counted edges; flag_50p never checked FLAG low; NaN for a missing flag; O_R with n of V_A | meas/figures.py with pytest; [[fault]] mnt_unit_removed on rows quiet and flag_50p_tt, now a redrawn core (channel 0's last MNT unit's drain on VSS, `build = "make layout"`) | pytest passes. The layout fault was shown by hand on the second pass's core: quiet 5 false flags with it, 0 without (layout helper's scratch run); the faults check of this design did not run in the session |
| R7 | mismatch invisible: equal seeds, m copies, zero junction areas | inject bench's `rest_vd_mv` fingerprint per channel and seed; tests/test_lint.py | closed: lint passes on every cell (pytest) |
| R8 | sf and fs are the pMOS extremes; plain runs load nominal R and C | five locked corners; `make sim` assembles high or low R and C and prints the MIM density and C it used | closed: `make sim` prints the corner's MIM density and C (3.065 pF at tt) |
| R9 | gate switching of the injector would kick VBI | the unit gates stay on VBI; inject bench prints both kicks at each code edge, rows vbi_kick and a_kick | closed on the schematic in the first issue's run (VBI 17 uV, A 1.0 mV at tt); not re-run on the extracted core this session |
| R10 | noise run time | seeded noise at every node A in the quiet and inject benches (trrandom, held 50 us), sized from the noise bench's .noise runs; rows noise_cover_quiet, noise_cover_inject, noise_step, noise_on_quiet, noise_on_inject; the quarter-step decks benches/quiet_quarter.sp and benches/inject_quarter.sp | built (pending row noise removed). The noise rows hold at the five corners (noise_cover_quiet 1.08 at worst, noise_cover_inject 1.28, noise_step 0.931; targeted noise runs); quiet with noise at ff_hot: 0 false flags, the unit source's rms 0.98 (targeted run); the injector row with noise: see the README. Run times: an inject seed with noise takes about 16 minutes alone on the extracted core (scaled from 8 ms of the quiet bench: 16 s, scratch run) against 3 minutes without noise on the schematic |
| R11 | real θ 0.10 to 0.20 over corners, 3.4 sigma at ff_hot | MNP cascoded (MNPC), MPP/MPM self-cascoded alike; theta bench (replicas of MCL and MPM on copies of the nets' voltages), rows theta_mean (0.2 to 0.3) and theta_sigma (pooled variance over squared mean at most 1/25) over 10 seeds at every corner | built: at the W=6 L=10 pair the real θ was 0.250 to 0.252 (tt, ss_cold, ff_hot, 10 seeds) and 0.243 to 0.245 at the five corners (comp helper's runs); with the W=20 L=3 pair 0.2436 and var_rel 0.0252 at tt. The drawn pair is W=12 L=5: the theta rows of this design were not run in the session |
| R12 | O_R with n from the channel's own levels hides leakage at A | n from a block device of MP2's size at MP2's V_SD, forced to I_S and I_F in the same deck; n outside 1 to 2 refused; [[fault]] leak_a0_60p (60 pA at A of channel 0) on row o_r | the bench is built and n = 1.30 to 1.34 (targeted ratio runs); the fault is **not caught** on the extracted core: with 60 pA at A of channel 0 its O_R is 0.726 to 0.744 over the five corners, above 0.7, since the extracted channels' O_R is 1.06 to 1.09 (pending: lecto:faults:leak_a0_60p) |
| R13 | a flag on the darker return edge passed flag_50p | steps held 20 ms; meas.figures.channel_flag_time counts a flag only before the return edge, with the stepped channel's D and second inverter up and no other channel's; pytest on three generated cases (tests/test_channel_flag.py); the post log names the channel | closed: pytest passes (130 tests) |
| R14 | a fast VDD rise fires every channel | supply-step bench for the datasheet | open: after the specification is built (model, sequencer, datasheet issue) |
| R15 | the least flagged step lies between 25 and 50 pA | the weak bench (stretch row flag_20p) and a contrast sweep for the datasheet | open: the stretch row stays listed; the sweep comes with the datasheet |
| lesser | comments the runs contradicted; injcur's units; the VBC string's W; settle at one wire load; the loop bench's schematic channel | comments re-measured (comp helper's scratch runs); injcur's units W=1; VBC pMOS W=0.5; settle at 0 and 20 fF; the loop bench reads the core under test | closed in the cells and benches |
| S1 | no row checked the injector's absolute currents | injcur bench, rows inj_current (every corner) and inj_current_mm (10 seeds) | closed on the schematic in the first issue's run (4.85% and 14.9% against 25%); not re-run this session |

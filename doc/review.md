# Design review table

The findings of the design reviews of LECTO (R1 to R10 on the plan, R11 to R15 on the first landed
column), each with the run or test that closes it and its state. Runs are named by date and commit:
"the first issue's run" is the first issue's signoff run of 2026-12-20 at commit e8255c4 (schematic);
"the drawn-core run" is `signoff run signoff/lecto.toml` and `signoff run signoff/lecto_core.toml` of
2026-12-21 at commit {RUN_COMMIT}, on the extracted core, whose figures the README's results table
gives; "pytest" is `make pytest` (tests/). The second review's cases are in doc/design_review.rst
(case 1 is row S1 here). Rows R1 to R10 keep their first-issue state where the drawn-core run did not
judge them again, and say so.

| id | finding | run or test that closes it | state |
|---|---|---|---|
| R1 | copy gain at P too small with matched mirror units | P-node bench `pnode.x_50p`, project row copy_gain (at least 0.3) | closed on the schematic: 0.69 at tt, 0.67 worst (ff_hot), run 3; MPP:MPM 1:1, C = 2 pF |
| R2 | the pulse is a charge packet; D's capacitance | step bench prints `d_peak_v`, `o2_peak_v`, `line_min_v`, `flag_width_ms` per channel, and the inject bench the same in each channel's code-1 window; project rows flag_width (at least 50 us) and line_margin; `pnode.q_min_fc` | closed on the schematic: pulse at least 1.0 ms (ss_cold), LINE 0.42 V under the low threshold at worst, least packet 20 fC at tt (run 3). D's capacitance was found 10 times the plan's at rest and the comparator changed (docs/failures.md items 1, 8) |
| R3 | code 2 stepped from code 1 becomes the weakest step | inject bench plays 10 ms at code 0 then 15 ms at the code, flags latched in the last 15 ms | closed for the bench: 0 misses over 10 seeds (run 3). The d_cosim test mode and its planted C1 patch come with the sequencer (pending: lecto_selftest, selftest_c1_fault) |
| R4 | MP1's body effect and V_A headroom | headroom bench: project rows headroom_va, headroom_vsg1, follower_gain at every corner | open: met at tt (V_A 0.60 V, V_SG1 0.356 V, gain 0.973); V_A 0.116 V at sf_cold and V_SG1 0.118 V at fs_hot miss (run 3; pending, corners issue). MP1 is lvt in its own well on G |
| R5 | phase margin at 10 nA with the least C_A | loop bench at 100 pA and 10 nA, wire load 0 and 20 fF, every printed case judged | closed on the schematic: 61.0 degrees at tt, 60.0 worst (fs_hot, 10 nA, no wire), run 3 |
| R6 | quiet counted edges; flag_50p never checked FLAG low; NaN for a missing flag; O_R with n of V_A | meas/figures.py (FLAG levels, low for 1 ms before, failing 1000 ms) with pytest; [[fault]] mnt_unit_removed on rows quiet and flag_50p_tt; O_R with n of MP2 from V_SG2 in the same run | closed: pytest passes; both faults caught (run 3) |
| R7 | mismatch invisible: equal seeds, m copies, zero junction areas | inject bench prints `rest_vd_mv` (D's rest level, which carries the rest offset) per channel and seed; tests/test_lint.py refuses a cells/ device without ad, as, pd, ps or with m | closed: lint passes on every cell (pytest); the fingerprint differs between the 10 seeds of run 3 |
| R8 | sf and fs are the pMOS extremes; plain runs load nominal R and C | five locked corners; `make sim` assembles high or low R and C and prints the MIM density and C it used | closed: `make sim CORNER=sf TEMP=0 VDD=1.62` prints "high corner, 2.23 fF/um2; C of lecto_cmdiff 2.319 pF" |
| R9 | gate switching of the injector would kick VBI | the unit gates stay on VBI; the injector steers the units' drain currents (source switching kicked A by 54 to 151 mV, docs/failures.md item 4); inject bench prints both kicks at each of its 48 code edges, rows vbi_kick and a_kick | closed at tt: VBI 17 uV, A 1.0 mV (run 3); 33 uV and 1.37 mV worst over corners and seeds in scratch runs of the injector current bench at every corner and 10 seeds |
| R10 | noise run time (next issue) | seeded noise at A comes with the corners-and-layout issue | open (pending: noise) |
| S1 | no row checked the injector's absolute currents | injcur bench, project rows inj_current (every corner) and inj_current_mm (10 seeds) | closed on the schematic: 4.85% worst over corners, 14.9% worst over seeds (run 3), against 25% |

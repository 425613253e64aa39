# Design review table

The findings of the design review of the LECTO plan (R1 to R10), each with the run or test that
closes it and its state. "signoff run" means the run named in the README's results table. The
second review's cases are in doc/design_review.rst (case 1 is the row S1 here).

| id | finding | run or test that closes it | state |
|---|---|---|---|
| R1 | copy gain at P too small with matched mirror units | P-node bench `pnode.x_50p` (row copy_gain, at least 0.3) | see below |
| R2 | the pulse is a charge packet; D's capacitance | step bench prints `d_peak_v`, `o2_peak_v`, `line_min_v`, `flag_width_ms` per channel; row flag_width (at least 50 us); `pnode.q_min_fc` (least packet); line bench row line_margin | see below |
| R3 | code 2 stepped from code 1 becomes the weakest step | inject bench plays 10 ms at code 0 then 15 ms at the code, flags latched in the last 15 ms | see below |
| R4 | MP1's body effect and V_A headroom | headroom bench: rows headroom_va, headroom_vsg1, follower_gain at every corner | see below |
| R5 | phase margin at 10 nA with the least C_A | loop bench at 100 pA and 10 nA, wire load 0 and 20 fF, every printed case judged | see below |
| R6 | quiet counted edges; flag_50p never checked FLAG low; NaN for a missing flag; O_R with n of V_A | meas/figures.py (levels, FLAG low 1 ms before, failing 1000 ms); tests/test_figures.py; [[fault]] mnt_unit_removed on rows quiet and flag_50p_tt; O_R with n of MP2 from V_SG2 in the same run | see below |
| R7 | mismatch invisible: equal seeds, m copies, zero junction areas | inject bench prints `rest_theta` per channel and seed; tests/test_lint.py refuses a cells/ device without ad, as, pd, ps or with m | see below |
| R8 | sf and fs are the pMOS extremes; plain runs load nominal R and C | five locked corners; `make sim` assembles high or low R and C and prints the MIM density it used | see below |
| R9 | gate switching of the injector would kick VBI | injector switches steer the drains, gates stay on VBI; inject bench rows vbi_kick and a_kick | see below |
| R10 | noise run time (next issue) | not built yet: belongs to the corners-and-layout issue | open (next issue) |
| S1 | no row checked the injector's absolute currents | injcur bench, rows inj_current and inj_current_mm | see below |

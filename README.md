# LECTO

LECTO is analog IP on SKY130 (sky130A): an eight-channel sub-nanoampere temporal-change detector for
one pixel column of a motion-triggered imager. Each channel is a four-transistor current-mirror
differentiator on a photodiode node; a brighter step of the photocurrent becomes a charge packet
through its integrating capacitor, a current comparator turns the packet into a pulse, and any
channel pulls one wired-OR line low, which a Schmitt trigger makes the column's FLAG. It flags a
50 pA step on a 100 pA pedestal, and a production tester checks it in the dark through a built-in
test injector. Supply 1.62 to 1.98 V, 0 to 70 C.

The whole specification is now built: the column (cells/), its four-channel core drawn, DRC and
LVS clean and extracted in Magic (every row of the column runs with both cores extracted; the
pull-up and the Schmitt trigger stay schematics), the Verilog-A model of a channel with its fit
(model/), the self-test sequencer (rtl/lecto_selftest.sv) with its RTL bench, its run under ngspice's
d_cosim with the column and its OpenROAD flow on sky130_fd_sc_hd (flow/), and the datasheet
(doc/datasheet.md, made by `make datasheet`). Every locked row that gates is met on the extracted
core at every corner, the injector's among them since C went to 6 pF (its code 1 had missed in
about one channel in ten over the mismatch seeds at 3 pF). It is not finished: the project rows
theta_sigma (theta's spread at the 5 sigma line, four attempts), headroom_vsg1 (three attempts) and
core_area (53,666 um2 against the plan's 10,000: the 6 pF MIMs alone are 12,168 um2 of plate) are
missed, and design review R3's planted fault with one C1 unit removed is not caught by the
specified test sequence, which cannot see it (a listed miss). signoff/pending lists
each with its figure and reason; `make test` prints it.

## Block diagram

```
  per channel k (x8; two cores of four channels and one bias each)

  Iph_k (bench photodiode, 50 fF)
    |  A_k
    +-- lecto_cmdiff ----------------------+      +-- lecto_comp ------------------------------------------+
    |   MP2  VDD -> A, gate G (mirror)     |  P   |  MPP/MPPC self-cascoded diode on P; MNP 4 units        |
    |   MP1  lvt follower A -> G, own well |------|     under their cascode MNPC sink I_p                  |  D
    |   MPB  tail, I_bias into G           |      |  MPM/MPC its twin copy -> D <- MNC <- MNT 5 units      |--> starved inverter
    |   C    6 pF MIM, G -> P              |      |  (theta = 1/4 by unit counts, every drain alike)       |    -> inverter -> MND
    |                                      |      |  MCL rest clamp of D, gate on VBC                      |
    |                                      |      +--------------------------------------------------------+
    +-- lecto_inj: 9 units on VBI, drains steered to A or VDD (PED 2, C0 1, C1 2, C2 4 units)

  lecto_bias (IREF from the bench): VBP (tails), VBN (comparator units), VBC (cascodes, clamp), VBI (injector)
  lecto_pullup: res_high_po VDD -> LINE  <----  LINE (wired-OR, low on an event)  <----  MND of every channel
  lecto_schmitt: LINE -> FLAG (high on an event)
```

Cells (cells/, one subcircuit a file): lecto_cmdiff, lecto_comp, lecto_inj, lecto_bias,
lecto_pullup, lecto_schmitt (leaf blocks); lecto_channel (cmdiff + comp + inj), lecto_core (four
channels and a bias; the file includes its children), lecto_column (two cores, pull-up, Schmitt
trigger).

## Layout of the core

![lecto_core, drawn by layout/core.py](doc/lecto_core_layout.png)

lecto_core (four channels and their bias) is drawn by one klayout.db script, layout/core.py, which
reads every device's size and nets from the schematic (cells/lecto_core.spice and what it includes)
and places them by name: rows of blocks with a routing channel between each two, one column per
channel and the bias in the middle. The four tails and the bias diode MP0 share one common-centroid
stack; each channel's MPP/MPM pair and its MNP/MNT units are interdigitated with dummies; the 36
injector units of the four channels and the 16 VBI reference units form one mirror-symmetric array;
the four 6 pF MIMs (39 x 78 um) lie over the MPP/MPM row and rise past it over no device, with
their bottom plate on P (over the injector rows P's plate coupled to the code lines); MP1 sits in its own n-well on G; rings guard A and P; the
nets that must stay quiet (A, P, D, M, Q, the starved inverter's nA output O1, the switches' bias vh,
the bias lines and the bias's inner nodes) keep a free track on each side, away from the code lines,
LINE and O2;
every port and the probed inner nets are labelled on metal in the top cell. signoff's drc (KLayout's
deck and Magic's full rules), lvs (netgen) and pex checks pass (the core run, below). Its bounding
box is 53,666 um2 (253.7 x 211.6 um) against the plan's 10,000 um2: the project row core_area is
missed and pending. The four integrating MIMs alone are 12,168 um2 of plate: C went from 3 to 6 pF
for the locked injector row (Design failures, 'The injector's code 1 met with C at 6 pF'). At 3 pF
(45,870 um2) a denser placement (the pMOS row beside the MPP/MPM pair under the MIMs, the bias
column's tall blocks out of the short rows) reached 36,677 um2, DRC and LVS clean, but lowered D's
peak by up to 19 mV and the injector's code 1 then missed 13 of 80 trials against 8; it was not
merged. The devices' raw footprint is about 5,800 um2; laying the MIMs over the comparator and
injector rows needs a shield under P's plate, which measured under one MIM took D's peak from 0.728
to 0.652 V (Design failures, 'A denser core reached 36,677 um2'). The GDS is built by `make layout` (also in CI) and never committed.

## Results

The extracted column is from the **CI run of commit be746c8** (2026-12-21): `.ci/run` on a clean
clone, with a read-only copy of shared/ beside it and an empty HOME: pytest, `signoff run
signoff/lecto_core.toml` (DRC, LVS, pex and the core bench on the drawn core), `signoff run
signoff/lecto.toml` (every row of the column with both cores extracted, at the five locked corners:
tt 1.8 V 27 C; ss_cold and sf_cold 1.62 V 0 C with high R and C; ff_hot and fs_hot 1.98 V 70 C with
low R and C; the model, the sequencer's benches and the datasheet's curves among them) and `make
datasheet`. Its verdicts: lecto_core SIGNOFF OPEN (core_area pending), lecto SIGNOFF OPEN
(theta_sigma and headroom_vsg1 pending, and the planted fault c1_unit_removed, a listed miss; its
other planted faults caught); pytest 220 passed; exit 0. The schematic column is from `signoff sim
signoff/lecto.toml` with every bench that simulates the cells except model and testmode,
`--schematic`, each row's own seeds, on the cells of commit be746c8 (2026-12-21; a simulation run, no
sign-off). A blank there means the row has no schematic run (core_flag_50p, core_area, and the rows
of the model and the sequencer, which were not run with `--schematic`). doc/datasheet.md gives every
row at each corner from the same two runs.

| row (locked unless marked project) | limit | schematic (worst) | extracted, at tt | extracted, worst over the corners | state (extracted) |
|---|---|---|---|---|---|
| core_flag_50p (core): 50 pA step on 100 pA, each channel of the drawn core, bench pull-up | at most 20 ms | | 0.201 to 0.203 ms | 0.246 ms (ss_cold) | met |
| flag_50p: 50 pA step on 100 pA, every channel, flag tied to its own channel (R13) | at most 20 ms | 0.149 ms (ss_cold) | 0.199 to 0.202 ms | 0.245 ms (ss_cold) | met |
| quiet: false flags, static 100 pA to 10 nA and ramps, seeded noise at A | 0 | 0 | 0 | 0 | met |
| o_r: O_R, 80 to 160 pA, n of MP2 from its block bench (R12) | at least 0.7 | 1.016 (fs_hot) | 1.020 to 1.045 | 1.016 (ff_hot) | met |
| phase_margin: loop at 100 pA and 10 nA, 50 fF photodiode plus 0 and 20 fF of pixel wire | at least 50 deg | 58.6 deg (fs_hot) | 60.1 deg | 59.0 deg (fs_hot) | met (the issue's aim of 60 missed at ff_hot and fs_hot) |
| undershoot: 100 pA to 1.3 nA step, 0 and 20 fF of wire | at most 1 | 0 | 0 | 0 | met |
| injector: misses over 10 mismatch seeds, untrimmed, with noise (tt) | 0 | 0 (least code-1 peak of D 0.47 V) | 0 at the nominal and at every seed (least code-1 peak of D 0.54 V) | (tt only) | met |
| quiescent: column current, 100 pA a channel (tt) | at most 2.5 uA | 1.28 uA | 1.28 uA | (tt only) | met |
| model_tr: model T_R against the transistors, 100 pA step on 100 pA (tt) | at most 20% | | 0.147% | (tt only) | met |
| tolerance: T_R shift, gmin and abstol 1e-14 to 1e-15 | at most 2% | 0.038% (fs_hot) | 0.014% | 0.145% (fs_hot) | met |
| flag_20p (stretch): 20 pA step (tt) | at most 20 ms | no flag (1000 ms) | no flag (1000 ms printed) | (tt only) | missed (stretch; gates nothing) |
| project flag_width (R2) | at least 0.05 ms | 2.60 ms (ss_cold) | 2.81 to 2.82 ms | 2.46 ms (fs_hot) | met |
| project headroom_va, follower_gain (R4) | at least 0.25 V; 0.97 | 0.255 V (sf_cold); 0.971 (tt) | 0.750 V; 0.972 | 0.255 V (sf_cold); 0.972 (tt) | met |
| project headroom_vsg1 (R4) | at least 0.2 V | 0.116 V (fs_hot) | 0.354 V | 0.116 V (fs_hot) | missed after three attempts, pending |
| project copy_gain (R1) | at least 0.3 | 0.453 (sf_cold) | 0.451 | 0.440 (ss_cold) | met |
| project hysteresis, line_margin, line_leak | 0.3 V; 0.1 V; 50 mV | 0.538 V; 0.419 V; 0.012 mV | 0.576 V; 0.527 V; 0.0006 mV | 0.538 V (ss_cold); 0.419 V (sf_cold); 0.012 mV (ff_hot) | met |
| project vbi_kick (R9, tt) | at most 360 uV | 16.8 uV | 169 uV | (tt only) | met |
| project a_kick (R9, tt) | at most 2 mV | 1.33 mV | 1.65 mV | (tt only) | met |
| project inj_current, inj_current_mm (second review, case 1) | at most 25% | 4.85%; 14.9% | 2.95%; 14.9% (seed 5) | 4.85% (ff_hot) | met |
| project theta_mean (R11), 10 seeds at every corner | 0.2 to 0.3 | 0.244 (tt) to 0.250 | 0.233 | 0.231 (sf_cold) to 0.261 (fs_hot) | met |
| project theta_sigma (R11), 10 seeds at every corner | at most 0.04 | 0.031 (sf_cold) | 0.038 | 0.045 (sf_cold), 0.044 (ss_cold) | **missed**, pending |
| project noise_cover_quiet, noise_cover_inject, noise_step (R10) | at least 1, 1, 0.9 | 1.255, 1.446, 0.952 | 1.428, 1.485, 0.959 | 1.255 (ff_hot, fs_hot), 1.446 (ff_hot), 0.952 (sf_cold) | met |
| project noise_on_quiet, noise_on_inject (R10) | 0.9 to 1.1 | 0.987; 0.996 | 0.987; 0.996 | 0.987 (every corner) | met |
| project core_area | at most 10,000 um2 | | 53,666 um2 | | missed, pending (6 pF MIMs; at 3 pF 45,870, and a denser attempt 36,677 um2, not merged) |
| project model_flag_50p, model_flag_20p: the model's flag decision equals the transistors' (tt) | 1; 1 | | 1; 1 (both flag 50 pA, neither 20 pA) | (tt only) | met |
| project selftest_rtl: the sequencer's RTL bench, wrong bits, timings and lint messages | 0 | | 0 | (one corner) | met |
| project selftest_setup, selftest_hold: routed sequencer, sky130_fd_sc_hd slow and fast, 100 kHz | at least 0 ns | | 7,996.8 ns; 0.149 ns | (its own two corners) | met |
| project selftest_drc, selftest_antenna, selftest_cells | 0; 0; at most 1,000 | | 0; 0; 498 cells | | met |
| project testmode_pass, testmode_done: the sequencer under d_cosim with the column, every bit of the scanned map 1 (R3) | 1; 1 | | 1 (map 255); 1 | 255 at ff_hot (`make testmode CORNER=ff` on the CI clone) | met |
| project pedestal_flag: a step of half the pedestal, 100 pA to 10 nA (tt) | at most 20 ms | 0.123 ms | 0.105 to 0.202 ms | (tt only) | met |
| project least_step: the least flagged step on 100 pA (R15, tt) | at most 50 pA | 35 pA | 40 pA | (tt only) | met |
| project pm_curve: phase margin at five photocurrents, 100 pA to 10 nA (tt) | at least 50 deg | 59.9 deg | 60.1 to 89.3 deg | (tt only) | met |
| project supply_step: the largest 10 us VDD rise with no flag (R14) | at least 50 mV | 50 mV (ff_hot) | 70 mV | 70 mV (tt, ff_hot, sf_cold); 100 mV at ss_cold and fs_hot | met |

The injector's code 1 and C. At 3 pF the injector's code 1 (one 50 pA unit) missed in 8 of 80
channel trials over the ten seeds (CI run of commit 038c496; the missed channels' D peaked at 0.35
to 0.44 V, under the starved inverter's trip). The packet of a 50 pA step is I_p tau (1 - u + u ln u)
with u = theta/x and tau = (C + C_P) n_p U_T / I_p: a channel whose own theta nears the copy gain x
gets almost no charge, and theta's sigma is about 0.04 to 0.045 (row theta_sigma). At 6 pF tau
doubles and x rises from 0.405 to 0.451 at tt (alpha = C/(C + C_P) from 0.90 to 0.95): every trial
trips, the least code-1 peak of D 0.54 V on the extracted core and 0.47 V on the schematic (Design
failures, 'The injector's code 1 met with C at 6 pF'). It meets the row at these ten seeds, not by a
wide margin: the schematic's least peak, 0.47 V (seed 10, the seed whose channel missed at 3 pF), is
near the starved inverter's trip (0.39 to 0.50 V over the corners). theta_sigma, the rest balance's
spread, does not depend on C and stays missed (four attempts).

Planted faults (the CI run of commit be746c8): the R6 fault (channel 0's last MNT unit's drain on
VSS, a redrawn core) is caught by both rows it must fail: quiet gives 5 false flags at tt, ss_cold,
ff_hot and sf_cold, and the step bench finds no flag in that channel at tt. The 60 pA leak at A of
channel 0 (R12) is caught: channel 0's O_R with it is 0.666 at worst (fs_hot) against the 0.7 limit
(the clean channels read 1.016 to 1.048). R3's fault with both of channel 0's C1 units removed is
caught (pass map 238: the drawn core serves both cores, so bits 0 and 4 clear). R3's planted fault
itself, one C1 unit removed, is **not caught** and stays a listed miss (pending
lecto:faults:c1_unit_removed): with one unit left code 2 steps 50 pA, the step of code 1, which the
specification requires to trip, so no pass rule of trip or no trip at codes 0, 1, 2 and 4 can tell
it from a good channel (Design failures, 'Design review R3's planted fault is not caught').

R10's quarter-step check of the noise source (knots 15 us; scratch runs of commit 13713be): the
quiet bench gives 0 false flags, the same verdict; the inject bench at its nominal misses code 1 in
two channels against one at 60 us, the same verdict. Its seeds were not run at the quarter step,
and the check was not repeated on the later layout.

**CI.** The CI run of commit be746c8 took 35 minutes on 8 cores (2113 s; `make test` 2111 s: the
core's sign-off 1 minute, the column's rows 22, its planted faults 13; `make datasheet` 2 s), with a
schematic run of the same cells on three cores beside it; the aim is 45 minutes. The CI run of
commit bcadc48 (the same cells and benches; these documents and the datasheet generator's naming of
its runs) took 30 minutes with nothing beside it, exit 0, and repeated every figure of the column. The CI run of
commit 04a8c98 (C at 3 pF, nothing else beside it) took 18 minutes, that of 038c496 52 with a
layout worker's runs beside it. Each bench's run at tt in the CI run of commit be746c8 (from its
netlist's writing to its last file, with the machine loaded by the others): testmode 6.2 minutes,
inject 4.9 (its ten seeds run as well, each about as long), selftest_flow 2.4, quiet 2.3, model 2.2,
step 2.0, settle 1.8, ratio 1.5, pedestal 1.4, pnode 1.2, contrast 1.1, supply 0.9, tol 0.8, weak
0.8, selftest_rtl 0.6, injcur 0.4, loop_curve, loop, idle and headroom 0.1 to 0.2, noise, line and
line_leak a few seconds. On the same clean clone, afterwards: `make testmode CORNER=ff` printed the pass map 1 1 1 1 1 1 1 1
(DONE at 821.1 ms), and `make model` extracted the core, fitted the model to it (tr_err_pct 0.147,
both flag decisions equal) and played the scene: its first second took 144.2 s on the
transistors and 0.415 s on the model, 347 times faster.

## Where the design departs from the plan

Each change has its note in Design failures (what failed, its cause, its fix), named here by its title:

- C is 6 pF (a 39 x 78 um MIM), not about 1 pF: the charge packet of a 50 pA step was too small at
  1 pF ('The 50 pA step did not flag with C = 1 pF') and at 2 pF on the drawn core ('The drawn core
  did not flag a 50 pA step at any corner'), and at 3 pF the injector's code 1 missed in about one
  channel in ten over the mismatch seeds ('The injector's code 1 met with C at 6 pF'). It costs
  area and a degree of phase margin at ff_hot and fs_hot (59.0 against the aim of 60).
- MP2 is W=8 L=0.5 (W/L 16): V_A at sf_cold rose from 0.116 V to 0.255 V (design review R4);
  W=8 L=4 had cost phase margin ('Phase margin 45 degrees at 10 nA with no wire load').
- The comparator's threshold is theta = 1/4 (MNP 4, MNT 5 units of W=1 L=20), not 1/8 ('Untrimmed, one channel in 80 flagged at rest'), and
  since design review R11 it is set by unit counts alone: MNP sits under its own cascode MNPC as MNT
  does under MNC, and the MPP/MPM pair is self-cascoded (MPP over MPPC, MPM over MPC, all gates on P),
  so both sides of each pair see the same drain voltage ('The real threshold moved from 0.10 to 0.20
  over the corners'). The pair is W=20 L=3, not W=6 L=10: the same area, a lower slope factor and
  so more copy gain ('With θ at its unit-count value the injector's code 1 missed', 'The injector's
  code 1 missed at every seed').
- D has a rest clamp MCL (an nMOS follower from VDD on VBC) that holds it near 0.25 V ('With theta = 1/4, code 1 missed in channels with a high rest offset'). The
  starved inverter's source MPS is a copy of MPP on P (W=16 L=0.5), since the comparator has no pMOS
  bias port ('The starved inverter had no bias in the comparator's ports').
- The injector steers its units' drain currents between A and VDD; the units stay on with their
  gates on VBI and their sources at VSS ('The source-switched injector kicked node A by 54 to 151 mV').
  Its units are W=0.5 L=20 ('The kit's ss section has no solution for a 0.42/20 nfet at small V_DS').
- The seeded noise at A is a smooth curve through seeded Gaussian knots 60 us apart (Catmull-Rom
  joins), not the plan's held trrandom steps, which cost the simulator about four time points each
  ('CI timed out in the column sign-off'); the inject bench has one such source a channel, scaled to
  the current its injector steers to A.
- lecto_pullup has the ports LINE VDD VSS (the resistor's body terminal needs VSS).
- The channel has no wire stand-ins at A and P any more: the extraction carries the wiring, and the
  loop and settle benches add 0 or 20 fF of pixel wire at A themselves.
- The column benches instantiate the two cores, the pull-up and the Schmitt trigger themselves
  (lecto_column's body, held equal to it by tests/test_column_dut.py), so that signoff can rename
  the probes of the drawn core's inner nets ('The signoff probes of the drawn core's inner nets failed
  in the column benches').

## Use

Needs the tools of this machine kind: ngspice 45, Magic, netgen, the sky130A kit under $PDK_ROOT,
make and Python 3, and **signoff**, the project's sign-off tool. Both commands below build a Python
venv in build/venv with the packages the project imports (numpy, scipy, pytest, matplotlib, klayout)
on their first run. signoff's last line is its verdict: only **SIGNOFF PASS** is signed off; SIGNOFF
OPEN means that all that failed is on the pending list (signoff/pending), which `make test` prints.

    make sim                                  # the main job: the column's step bench at tt, 27 C, 1.8 V
    make sim CORNER=ss TEMP=70 VDD=1.62       # any kit process (tt ss ff sf fs), 0 to 70 C, 1.62 to 1.98 V
    make test                                 # pytest, the layout, signoff of the core and of the column, the pending list
    make layout                               # draws the core: build/gds/lecto_core.gds and doc/lecto_core_layout.png
    make lvs                                  # signoff's DRC and LVS of the drawn core
    make extract                              # draws and extracts the core: build/extracted/lecto_core.spice
    make pex                                  # extracts the core (capacitance) and re-runs make sim's bench on it
    make testmode CORNER=ff                   # the self-test sequencer under d_cosim with the column: the pass map
    make model                                # fits the Verilog-A model, compares it, plays a 10 s scene through it
    make datasheet                            # doc/datasheet.md and doc/plots/ from the last sign-off runs
    make rtl                                  # the sequencer's RTL bench (Icarus) and its lint (Verilator)
    make flow                                 # the sequencer through OpenROAD-flow-scripts, sky130hd slow and fast

`make sim` runs benches/step.sp in plain ngspice with the process's models and, as the sign-off
corners do, high R and C for ss and sf, low for ff and fs, on the schematic core; it prints the MIM
density it used and a table of each channel's T_R, O_R (for that 50 pA step, n of MP2 from the
block bench in the same run) and flag time. A bad CORNER, TEMP or VDD stops with the allowed range.
`make pex` prints the same table with both cores extracted.

`make testmode CORNER=..` runs benches/testmode.sp through `signoff sim` at the sign-off corner of
that process (tt; ss and sf at 0 C and 1.62 V; ff and fs at 70 C and 1.98 V; TEMP and VDD given on
the command line move it) with both cores extracted from the drawn core (drawn first if missing),
and prints the scanned pass map (255 when every channel passes); it takes 11 to 12 minutes. `make
model` (CORNER, TEMP, VDD as for make sim) extracts the drawn core (`make extract`, a few seconds)
and fits the model to block benches of the extracted core (it names the netlist it read), prints its
parameters, its T_R against the transistors' and its flag decisions, then plays the seeded 10 s
scene tests/cases/scene_10s.csv through eight model channels and the scene's first second through
the transistors (about 9 minutes on one core), with both run times. `make datasheet` reads the last
`signoff run` of the column and of the core in build/signoff/ (it runs both first if they are
missing, about an hour) and, if `make schematic` has left a schematic run in build/schematic, its
figures too. The tools: ngspice 45, Magic, netgen, Icarus Verilog (iverilog), Verilator, OpenVAF,
Yosys and OpenROAD with OpenROAD-flow-scripts at $FLOW_HOME.

## Files

- cells/: the subcircuits, sizes and their reasons beside each device.
- layout/core.py: the drawing of lecto_core (klayout.db); doc/lecto_core_layout.png, its picture.
- benches/: plain ngspice decks (one a bench, common parts in benches/inc/), their Python post
  scripts in benches/post/, and the loop bench benches/loop.py (a command bench: it breaks MP2's gate
  of channel 0 inside the core's netlist, extracted or schematic).
- meas/: the measurement code (numpy, scipy); tests/: pytest on synthetic waveforms in tests/cases/,
  the benches' seeded noise source run in ngspice (tests/cases/noise_sources.sp), the lint of cells/,
  the column bench's equality with lecto_column, and the planted faults of tests/faults/ (each with
  its generator where it is generated).
- signoff/lecto.toml: the column's cells, benches, project rows and faults; signoff/lecto_core.toml:
  the drawn core's checks and its bench core_step; signoff/*.limits.toml: the specification's locked
  rows and corners; signoff/pending: what is not met or not built.
- model/: the Verilog-A model of one channel (lecto_channel.va, OpenVAF) and its fit, command bench
  (bench.py, the `model` bench) and scene player (scene.py); tests/cases/scene_10s.csv, the seeded
  scene, written by tests/cases/make_scene.py.
- rtl/: the self-test sequencer (lecto_selftest.sv), its d_cosim wrapper (lecto_selftest_cosim.sv)
  and its RTL bench (rtl/tb/); flow/: its OpenROAD-flow-scripts configuration and constraints;
  benches/selftest_rtl.py and benches/selftest_flow.py, their command benches.
- tools/datasheet.py: writes doc/datasheet.md and doc/plots/*.png (both generated, committed).
- doc/review.md: the design reviews' findings and what closes each; doc/failures.md: each design
  failure, its cause and fix; doc/design_review.rst: the second review's cases.

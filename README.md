# LECTO

LECTO is analog IP on SKY130 (sky130A): an eight-channel sub-nanoampere temporal-change detector for
one pixel column of a motion-triggered imager. Each channel is a four-transistor current-mirror
differentiator on a photodiode node; a brighter step of the photocurrent becomes a charge packet
through its integrating capacitor, a current comparator turns the packet into a pulse, and any
channel pulls one wired-OR line low, which a Schmitt trigger makes the column's FLAG. It flags a
50 pA step on a 100 pA pedestal rising in 1 us. The channel responds to the rate of change, so a
slower rise can go unflagged (a 50 pA rise over 1 ms is not flagged). A production tester checks it
in the dark through a built-in test injector. Supply 1.62 to 1.98 V, 0 to 70 C.

Built: the column (cells/) with its core drawn and extracted, a Verilog-A model (model/), the
self-test sequencer (rtl/, flow/) and the datasheet (doc/datasheet.md). Every locked row is met on
the extracted core at every corner. The comparator now recovers P within a millisecond of a
darkening and never flags one, keeps D 0.24 V or more under its trip, and sets its threshold by
unit counts through a recovery leg (design review R16 to R19). Missed, and listed in signoff/pending:
the project rows headroom_vsg1, core_area, supply_step and noise_step, and three planted faults that
no row can see (R3's one C1 unit; R6's one MNT unit, which the leg now absorbs). Design review R20
and R21 (the dense core) are open ([Design review table](doc/review.md)). Longer accounts:
[Design notes](doc/design-notes.md); each failure, its cause and fix: [Design failures](doc/failures.md).

## Block diagram

```
  per channel k (x8; two cores of four channels and one bias each)

  Iph_k (bench photodiode, 50 fF)
    |  A_k
    +-- lecto_cmdiff ----------------------+      +-- lecto_comp ------------------------------------------+
    |   MP2  VDD -> A, gate G (mirror)     |  P   |  MPP/MPPC self-cascoded diode on P (about 0.4 nA)     |
    |   MP1  lvt follower A -> G, own well |------|  P's sink: floor MNP 3 units + recovery leg MNX        |  D
    |   MPB  tail, I_bias into G           |      |  MPM 2 units/MPC copy -> D <- MNC <- MNT 10 units      |--> starved inverter
    |   C    6 pF MIM, G -> P              |      |  MCL clamps D through MPF; MPG -> H vs MNR -> MNH/MNX  |    (source on VBP)
    |                                      |      |  (the leg: theta 0.23 by counts; P back in 0.7 ms)     |    -> inverter -> MND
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

lecto_core (four channels and their bias) is drawn by layout/core.py (klayout.db) from the
schematic's sizes and nets: rows of blocks with routing channels between them, one column per
channel and the bias in the middle, the four 6 pF MIMs over the MPP/MPM row. It is 56,936 um2
against the plan's 10,000 (row core_area, pending). How it is drawn, and why it is not smaller:
Design notes, 'The drawn core'. `make layout` builds the GDS, which is never committed.

## Results

Extracted: the **CI run of commit 015b068** (2026-12-22; `.ci/run` on a clean clone with a read-only
shared/ beside it and an empty HOME: pytest 276 passed, lecto_core SIGNOFF OPEN, lecto SIGNOFF FAIL on two rows,
both cores extracted at the five locked corners: tt 1.8 V 27 C; ss_cold, sf_cold 1.62 V 0 C, high R
and C; ff_hot, fs_hot 1.98 V 70 C, low R and C; 68 minutes with a schematic run beside it). The two
rows, supply_step and noise_step, were not pending then; both are now (signoff/pending, with their
figures), with no change to the design or the benches: the CI run of commit b64171f (2026-12-22)
exited 0 with both sign-offs SIGNOFF OPEN in 51 minutes (make test 3,086 s, nothing beside it).
Schematic: `signoff sim signoff/lecto.toml` with 22 benches, `--schematic --samples 10 -j 3`, on the
cells of commit 015b068 beside that CI run (no sign-off); it was stopped in its last bench (supply's
mismatch samples, which no row asks for), so its figures are read from its run logs at the nominal
corners and at the seeds where a row has them; inject, trip, model and testmode did not run on it. The [datasheet](doc/datasheet.md) gives every row at each corner.

| row (locked unless marked project) | limit | schematic (worst) | extracted, at tt | extracted, worst over the corners | state (extracted) |
|---|---|---|---|---|---|
| core_flag_50p (core): 50 pA step on 100 pA, each channel of the drawn core | at most 20 ms | | 0.095 to 0.097 ms | 0.120 ms (ss_cold) | met |
| flag_50p: 50 pA step on 100 pA, every channel, flag tied to its own channel (R13) | at most 20 ms | 0.074 ms (ss_cold) | 0.095 to 0.098 ms | 0.122 ms (ss_cold) | met |
| quiet: false flags, static 100 pA to 10 nA and ramps, seeded noise at A | 0 | 0 | 0 | 0 | met |
| o_r: O_R, 80 to 160 pA, n of MP2 from its block bench (R12) | at least 0.7 | 1.020 (fs_hot) | 1.023 to 1.024 | 1.019 (fs_hot) | met |
| phase_margin: loop at 100 pA and 10 nA, every channel broken in turn, 0 and 20 fF of wire | at least 50 deg | 52.6 deg (fs_hot) | 55.9 deg | 54.9 deg (fs_hot) | met (the aim of 60 missed) |
| undershoot: 100 pA to 1.3 nA step, 0 and 20 fF of wire | at most 1 | 1 | 1 | 1 | met |
| injector: misses over 10 mismatch seeds, untrimmed, with noise (tt) | 0 | not run | 0 at every seed (least code-1 peak of D 0.56 V) | (tt only) | met |
| quiescent: column current, 100 pA a channel (tt) | at most 2.5 uA | 1.29 uA | 1.29 uA | (tt only) | met |
| model_tr: model T_R against the transistors (tt) | at most 20% | | 0.032% | (tt only) | met |
| tolerance: T_R shift, gmin and abstol tenfold lower | at most 2% | 0.037% (fs_hot) | 0.020% | 0.037% (fs_hot) | met |
| flag_20p (stretch): 20 pA step (tt) | at most 20 ms | no flag | no flag | (tt only) | missed (stretch) |
| project dark_recovery (R16): +50 pA 1 ms after falls from 10 nA and 1 nA | at most 20 ms (aim 1 ms) | 0.075 ms (ss_cold) | 0.091 to 0.100 ms | 0.121 ms (ss_cold) | met, and the aim |
| project dark_quiet (R17): falls of 10 nA, 1 nA to 100 pA, 10 nA to 1 nA | 0 | 0 | 0 | 0 | met |
| project trip_margin (R18): trip less D's rest, every channel, 10 seeds | at least 0.15 V | not run | 0.320 V | 0.242 V (ff_hot) | met |
| project quiet_seeds (R18): quiet over 10 seeds at ff_hot | 0 | | | 0 | met |
| project flag_50p_seeds (R19): every channel at once, 10 seeds, ss_cold and sf_cold | at most 20 ms | 0.103 ms (ss_cold) | | 0.210 ms (ss_cold) | met |
| project code1_seeds (R19): code 1, 10 seeds, ss_cold and ff_hot | 0 | 0 | | 0 | met |
| project replica_draws, replica_margin (R19; margin a stretch aim): 20 x 50 comparator draws a corner | 50 a run; at least 5 sigma | (schematic by design) | | 50; 5.24 sigma (sf_cold) | met, and the aim |
| project theta_mean, theta_sigma (R11), 10 seeds at every corner | 0.2 to 0.3; at most 0.04 | 0.207 (fs_hot) to 0.227; 0.0081 (sf_cold) | | 0.213 (fs_hot) to 0.229; 0.0059 (sf_cold) | met (theta_sigma was missed before this issue) |
| project flag_width (R2) | at least 0.05 ms | 0.39 ms (sf_cold) | 0.44 ms | 0.36 ms (sf_cold) | met |
| project headroom_va, follower_gain (R4) | at least 0.25 V; 0.97 | 0.255 V (sf_cold); 0.971 (tt) | 0.750 V; 0.972 | 0.255 V (sf_cold); 0.972 (tt) | met |
| project headroom_vsg1 (R4) | at least 0.2 V | 0.116 V (fs_hot) | 0.354 V | 0.116 V (fs_hot) | missed after three attempts, pending |
| project copy_gain (R1) | at least 0.3 | 0.383 (ss_cold) | 0.379 | 0.366 (sf_cold) | met |
| project hysteresis, line_margin, line_leak | 0.3 V; 0.1 V; 50 mV | 0.538 V; 0.419 V; 0.012 mV | 0.576 V; 0.527 V; 0.0006 mV | 0.538 V; 0.419 V; 0.012 mV | met |
| project vbi_kick, a_kick (R9, tt) | 360 uV; 2 mV | not run | 293 uV; 1.42 mV | (tt only) | met |
| project inj_current, inj_current_mm | at most 25% | 4.85% (ff_hot); 16.0% (seed 5) | 2.95%; 16.0% (seed 5) | 4.85% (ff_hot) | met |
| project noise_cover_quiet, noise_cover_inject (R10) | at least 1 | 2.42; 2.69 (sf_cold) | 2.50; 2.94 | 2.42; 2.69 (sf_cold) | met |
| project noise_step (R10) | at least 0.9 | 0.583 (sf_cold) | 0.693 | 0.583 (sf_cold) | **missed**, pending |
| project noise_on_quiet, noise_on_inject (R10) | 0.9 to 1.1 | 0.987 to 0.989 | 0.987; 0.997 | 0.987 to 0.990 | met |
| project supply_step (R14): the largest 10 us VDD rise with no flag | at least 50 mV | 30 mV (ff_hot) | 30 mV | 30 mV (every corner) | **missed**, pending |
| project pedestal_flag, least_step, pm_curve (tt curves) | 20 ms; 50 pA; 50 deg | 0.062 ms; 40 pA; 53.9 deg | 0.034 to 0.098 ms; 40 pA; 55.9 deg | (tt only) | met (the aim of 25 pA missed) |
| project core_area | at most 10,000 um2 | | 56,936 um2 | | missed, pending (the next issue) |
| project model_flag_50p, model_flag_20p (tt) | 1; 1 | | 1; 1 | (tt only) | met |
| project selftest_rtl; setup, hold; drc, antenna, cells | 0; 0 ns; 0, 0, 1,000 | | 0; 7,996.8, 0.149 ns; 0, 0, 498 | | met |
| project testmode_pass, testmode_done (R3, tt) | 1; 1 | | 1 (map 255); 1 | (tt only) | met |

Planted faults (the same CI run): the leak at A (R12), both C1 units removed (R3) and MNT's sink cut
off D (R6) are caught; one C1 unit removed (R3) and one MNT unit removed (R6, which the leg now
absorbs) are not, and stay listed misses ([Design notes](doc/design-notes.md), planted faults).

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

`make sim` runs benches/step.sp in plain ngspice on the schematic core (high R and C for ss and sf,
low for ff and fs) and prints the MIM density and each channel's T_R, O_R and flag time; `make pex`
the same on the extracted cores. `make testmode` prints the pass map (255: all pass; 11 to 12
minutes). `make datasheet` runs the sign-offs first if build/signoff/ lacks them (about an hour).
The rtl, flow and model targets also need Icarus Verilog, Verilator, OpenVAF, Yosys and
OpenROAD-flow-scripts at $FLOW_HOME.

## Files

- cells/: one subcircuit a file, sizes and reasons beside each device; layout/core.py: the drawing.
- benches/: ngspice decks, their post scripts (benches/post/) and command benches (benches/loop.py
  breaks MP2's gate of each channel in turn); meas/: measurement code; tests/: pytest, its inputs in
  tests/cases/, the planted faults in tests/faults/.
- signoff/: the column's and core's benches, rows and faults, the locked limits, the pending list.
- model/, rtl/, flow/: the Verilog-A model, the sequencer and its flow; tools/datasheet.py.
- doc/: review.md (review findings and what closes each), failures.md, design-notes.md,
  design_review.rst (the second review's cases), datasheet.md.

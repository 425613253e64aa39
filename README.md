# LECTO

LECTO is analog IP on SKY130 (sky130A): an eight-channel sub-nanoampere temporal-change detector for
one pixel column of a motion-triggered imager. Each channel is a four-transistor current-mirror
differentiator on a photodiode node; a brighter step of the photocurrent becomes a charge packet
through its integrating capacitor, a current comparator turns the packet into a pulse, and any
channel pulls one wired-OR line low, which a Schmitt trigger makes the column's FLAG. It flags a
50 pA step on a 100 pA pedestal, and a production tester checks it in the dark through a built-in
test injector. Supply 1.62 to 1.98 V, 0 to 70 C.

Built: the column (cells/) with its core drawn and extracted, a Verilog-A model (model/), the
self-test sequencer (rtl/, flow/) and the datasheet (doc/datasheet.md). Every locked row that gates
is met on the extracted core at every corner. Missed, and listed in signoff/pending: the project
rows theta_sigma, headroom_vsg1 and core_area, and design review R3's planted fault with one C1 unit
removed. Design review R16 to R21 is open ([Design review table](doc/review.md)). Longer accounts:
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
channel and the bias in the middle, the four 6 pF MIMs over the MPP/MPM row. It is 53,666 um2
against the plan's 10,000 (row core_area, pending). How it is drawn, and why it is not smaller:
Design notes, 'The drawn core'. `make layout` builds the GDS, which is never committed.

## Results

Extracted: the **CI run of commit be746c8** (2026-12-21; `.ci/run` on a clean clone: pytest 220
passed, both sign-offs SIGNOFF OPEN, with both cores extracted at the five locked corners: tt 1.8 V
27 C; ss_cold, sf_cold 1.62 V 0 C, high R and C; ff_hot, fs_hot 1.98 V 70 C, low R and C).
Schematic: `signoff sim signoff/lecto.toml ... --schematic` on the same cells (no sign-off; a blank:
no schematic run). The [datasheet](doc/datasheet.md) gives every row at each corner from both runs.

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

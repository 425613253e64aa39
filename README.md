# LECTO

LECTO is analog IP on SKY130 (sky130A): an eight-channel sub-nanoampere temporal-change detector for
one pixel column of a motion-triggered imager. Each channel is a four-transistor current-mirror
differentiator on a photodiode node; a brighter step of the photocurrent becomes a charge packet
through its integrating capacitor, a current comparator turns the packet into a pulse, and any
channel pulls one wired-OR line low, which a Schmitt trigger makes the column's FLAG. It flags a
50 pA step on a 100 pA pedestal, and a production tester checks it in the dark through a built-in
test injector. Supply 1.62 to 1.98 V, 0 to 70 C.

This is the second issue's state: corners, mismatch and noise closed on the schematic, then the
four-channel core drawn (layout/core.py, klayout.db), DRC and LVS clean, extracted in Magic, and every
row of the column simulated with both cores extracted (the pull-up and the Schmitt trigger stay
schematics). The model, the self-test sequencer and the datasheet come next (signoff/pending lists
every row, cell and fault not met or not built yet).

## Block diagram

```
  per channel k (x8; two cores of four channels and one bias each)

  Iph_k (bench photodiode, 50 fF)
    |  A_k
    +-- lecto_cmdiff ----------------------+      +-- lecto_comp ------------------------------------------+
    |   MP2  VDD -> A, gate G (mirror)     |  P   |  MPP/MPPC self-cascoded diode on P; MNP 4 units        |
    |   MP1  lvt follower A -> G, own well |------|     under their cascode MNPC sink I_p                  |  D
    |   MPB  tail, I_bias into G           |      |  MPM/MPC its twin copy -> D <- MNC <- MNT 5 units      |--> starved inverter
    |   C    3 pF MIM, G -> P              |      |  (theta = 1/4 by unit counts, every drain alike)       |    -> inverter -> MND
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
the 3 pF MIMs (39 um) lie over the devices with their bottom plate on P (channels 0 and 2 over the
injector rows, 1 and 3 over the MPP/MPM row); MP1 sits in its own n-well on G; rings guard A and P;
every port and the probed inner nets are labelled on metal in the top cell. signoff's drc (KLayout's
deck and Magic's full rules), lvs (netgen) and pex checks pass ({CORE_RUN}). Its bounding box is
37,283 um2 against the plan's 10,000 um2: the project row core_area is missed and pending. The GDS is
built by `make layout` (also in CI) and never committed.

## Results

All figures are from **signoff run 3** of the first issue (`signoff run signoff/lecto.toml` at commit
e8255c4, 16 minutes on 8 cores): every row at the five locked corners (tt 1.8 V 27 C; ss_cold and
sf_cold 1.62 V 0 C with high R and C; ff_hot and fs_hot 1.98 V 70 C with low R and C), on the
schematic (the core is not drawn yet, so rows marked "extracted" are met on the schematic only).
Its verdict was SIGNOFF FAIL: model_tr (not built) and the plan's two headroom rows at the cold and
hot corners failed, and only model_tr was on signoff/pending then. The headroom rows are now listed
there too, with their best figures, for the corners issue. The CI run on a fresh clone of commit 48f16d0 (`.ci/run`, 17 minutes) ended SIGNOFF OPEN with the
same figures.

| row (locked unless marked project) | limit | at tt | worst over the corners | state |
|---|---|---|---|---|
| flag_50p: 50 pA step on 100 pA, flag time, every channel | at most 20 ms | 0.115 ms | 0.183 ms (ss_cold) | met (schematic) |
| quiet: false flags, static 100 pA to 10 nA and ramps | 0 | 0 | 0 | met (schematic) |
| o_r: O_R, 80 to 160 pA | at least 0.7 | 1.020 | 1.018 (fs_hot) | met (schematic) |
| phase_margin: loop, 100 pA and 10 nA, wire 0 and 20 fF | at least 50 deg | 61.0 deg | 60.0 deg (fs_hot) | met (schematic) |
| undershoot: 100 pA to 1.3 nA step | at most 1 | 0 | 0 | met (schematic) |
| injector: misses over 10 mismatch seeds, untrimmed (tt) | 0 | 0 | (tt only) | met (schematic) |
| quiescent: column current, 100 pA a channel (tt) | at most 2.5 uA | 1.28 uA | (tt only) | met |
| model_tr: model T_R against the transistors (tt) | at most 20% | not built | | pending |
| tolerance: T_R shift, gmin and abstol 1e-14 to 1e-15 | at most 2% | 0.015% | 0.032% (fs_hot) | met (schematic) |
| flag_20p (stretch): 20 pA step (tt) | at most 20 ms | no flag (1000) | (tt only) | missed (stretch) |
| project flag_50p_tt: 50 pA step at tt | at most 20 ms | 0.115 ms | (tt only) | met |
| project flag_width: FLAG pulse of a 50 pA step (R2) | at least 50 us | 1.72 ms | 1.0 ms (ss_cold) | met |
| project headroom_va: least V_A, 80 pA to 10 nA (R4) | at least 0.25 V | 0.60 V | 0.116 V (sf_cold) | pending (corners) |
| project headroom_vsg1: least V_SG1 (R4) | at least 0.2 V | 0.356 V | 0.118 V (fs_hot) | pending (corners) |
| project follower_gain: dV_G/dV_A (R4) | at least 0.97 | 0.973 | 0.971 (ff_hot) | met |
| project copy_gain: peak dI(MPP)/I_p, 50 pA step (R1) | at least 0.3 | 0.69 | 0.67 (ff_hot) | met |
| project hysteresis: Schmitt trigger | at least 0.3 V | 0.576 V | 0.538 V (ss_cold) | met |
| project line_margin: LINE under the Schmitt's low threshold (R2) | at least 0.1 V | 0.527 V | 0.419 V (sf_cold) | met |
| project line_leak: 8 idle pull-downs move LINE | at most 50 mV | 0.0006 mV | 0.012 mV (ff_hot) | met |
| project vbi_kick: VBI at a code edge (R9, tt) | at most 360 uV | 17 uV | (tt only) | met |
| project a_kick: node A at a code edge (R9, tt) | at most 2 mV | 1.0 mV | (tt only) | met |
| project inj_current: 100/50/100/200 pA, worst error (second review) | at most 25% | 2.95% | 4.85% (ff_hot) | met |
| project inj_current_mm: the same over 10 seeds (tt) | at most 25% | | 14.9% (seed 5) | met |

Planted faults (design review R6): one MNT unit removed in channel 0 fails both the quiet row and
the 50 pA step row (signoff run 3, check faults: 2 of 2 caught).

Other figures of run 3 at tt: T_R of the 50 pA step 43.1 us (44.7 us in the tolerance bench, one
channel stepping); n of MP2 1.40; flag pulse 1.72 ms;
least charge packet at P for a full pulse 20 fC (P-node bench); 1.3 nA step T_R 9.1 us; VBC 0.60 V.
Bench times at tt in that run (8 runs at once on 8 cores): step 149 s, weak 94 s, ratio 106 s,
quiet 59 s, settle 49 s, idle 7 s, tol 198 s, inject 177 s a seed, loop 2 s, headroom 13 s,
pnode 71 s, line and line_leak 1 s, injcur 20 s.

## Where the design departs from the plan

Each change has its note in the design failures (doc/failures.md: what failed, its cause, its fix):

- C is 3 pF (39 um MIM), not about 1 pF: the charge packet of a 50 pA step was too small at 1 pF
  (first issue, item 1), and at 2 pF on the drawn core (this issue, items 33 and 35).
- MP2 is W=8 L=0.5 (W/L 16): V_A at sf_cold rose from 0.116 V to 0.255 V (design review R4);
  W=8 L=4 had cost phase margin (item 3).
- The comparator's threshold is theta = 1/4 (MNP 4, MNT 5 units of W=1 L=20), not 1/8 (item 7), and
  since design review R11 it is set by unit counts alone: MNP sits under its own cascode MNPC as MNT
  does under MNC, and the MPP/MPM pair is self-cascoded (MPP over MPPC, MPM over MPC, all gates on P),
  so both sides of each pair see the same drain voltage (item 31). The pair is W=12 L=5, not W=6 L=10:
  the same area, a lower slope factor and so more copy gain (items 33, 35).
- D has a rest clamp MCL (an nMOS follower from VDD on VBC) that holds it near 0.25 V (item 8). The
  starved inverter's source MPS is a copy of MPP on P (W=16 L=0.5), since the comparator has no pMOS
  bias port (item 2).
- The injector steers its units' drain currents between A and VDD; the units stay on with their
  gates on VBI and their sources at VSS (item 4). Its units are W=0.5 L=20 (item 5).
- lecto_pullup has the ports LINE VDD VSS (the resistor's body terminal needs VSS).
- The channel has no wire stand-ins at A and P any more: the extraction carries the wiring, and the
  loop and settle benches add 0 or 20 fF of pixel wire at A themselves.
- The column benches instantiate the two cores, the pull-up and the Schmitt trigger themselves
  (lecto_column's body, held equal to it by tests/test_column_dut.py), so that signoff can rename
  the probes of the drawn core's inner nets (item 30).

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
    make pex                                  # extracts the core (capacitance) and re-runs make sim's bench on it

`make sim` runs benches/step.sp in plain ngspice with the process's models and, as the sign-off
corners do, high R and C for ss and sf, low for ff and fs, on the schematic core; it prints the MIM
density it used and a table of each channel's T_R, O_R (for that 50 pA step, n of MP2 from the
block bench in the same run) and flag time. A bad CORNER, TEMP or VDD stops with the allowed range.
`make pex` prints the same table with both cores extracted. `make testmode`, `make model` and
`make datasheet` stop with a message until their issue is built.

## Files

- cells/: the subcircuits, sizes and their reasons beside each device.
- layout/core.py: the drawing of lecto_core (klayout.db); doc/lecto_core_layout.png, its picture.
- benches/: plain ngspice decks (one a bench, common parts in benches/inc/), their Python post
  scripts in benches/post/, and the loop bench benches/loop.py (a command bench: it breaks MP2's gate
  of channel 0 inside the core's netlist, extracted or schematic).
- meas/: the measurement code (numpy, scipy); tests/: pytest on synthetic waveforms in tests/cases/,
  the lint of cells/, the column bench's equality with lecto_column, and the planted faults of
  tests/faults/ (each with its generator where it is generated).
- signoff/lecto.toml: the column's cells, benches, project rows and faults; signoff/lecto_core.toml:
  the drawn core's checks and its bench core_step; signoff/*.limits.toml: the specification's locked
  rows and corners; signoff/pending: what is not met or not built.
- doc/review.md: the design reviews' findings and what closes each; doc/failures.md: each design
  failure, its cause and fix; doc/design_review.rst: the second review's cases.

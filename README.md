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
deck and Magic's full rules), lvs (netgen) and pex checks pass (the core run, below). Its bounding box is
37,283 um2 against the plan's 10,000 um2: the project row core_area is missed and pending. The GDS is
built by `make layout` (also in CI) and never committed.

## Results

Runs of 2026-12-21, on the extracted core (both cores of the column extracted by Magic, capacitance
only; the pull-up and the Schmitt trigger schematic), at the five locked corners (tt 1.8 V 27 C;
ss_cold and sf_cold 1.62 V 0 C with high R and C; ff_hot and fs_hot 1.98 V 70 C with low R and C):

- **the core run**: `signoff run signoff/lecto_core.toml` at commit 50f69f7: DRC (KLayout and Magic),
  LVS, pex and the core bench at the five corners, verdict SIGNOFF OPEN (core_area on the pending
  list);
- **the targeted runs**: `signoff sim signoff/lecto.toml BENCH --corner C` at commit e11df37 (the
  same design; later commits changed benches' time limits and documents only), one bench and corner
  each, named in the table.

A whole `signoff run signoff/lecto.toml` of this design was started twice and stopped: at the first
attempt the step, weak and ratio benches ran past their 10-minute limits on the extracted core
(the limits are now 30 minutes), and a second whole run (about an hour on 8 cores, an inject seed
with noise taking about 16 minutes alone) did not fit in the session. So the rows below marked "not
run" have no figure of this design yet; CI's `make test` runs them all. The schematic column holds
figures of the schematic at this design where a run exists; the design changed after the
helpers' schematic runs (C 2 to 3 pF, the pair W=6 L=10 to W=12 L=5, MP2 W=4 L=2 to W=8 L=0.5), so
their figures are in the failure notes, not here.

| row (locked unless marked project) | limit | extracted, at tt | extracted, worst over the corners | schematic | state |
|---|---|---|---|---|---|
| core_flag_50p (core): 50 pA step on 100 pA, each channel of the drawn core, bench pull-up | at most 20 ms | 0.33 to 0.36 ms | 0.564 ms (ss_cold) | 0.106 ms (first schematic core, tt) | met (core run) |
| flag_50p: 50 pA step on 100 pA, flag time, every channel, flag tied to its own channel (R13) | at most 20 ms | 0.33 to 0.41 ms (scratch run of commit d20e5e0, before channels 0 and 2 moved their MIM) | not run | | not run on this design |
| quiet: false flags, static 100 pA to 10 nA and ramps, with seeded noise at A | 0 | not run | 0 at ff_hot (the one corner run) | | met at ff_hot (targeted run); the other corners not run |
| o_r: O_R, 80 to 160 pA, n of MP2 from its block bench (R12) | at least 0.7 | 1.074 to 1.084 (channels 1 to 7), n = 1.313 | 1.061 (ff_hot, channel 5) | | met in channels 1 to 7 at every corner (the leak fault's targeted runs, channel 0 leaking) |
| phase_margin: loop at 100 pA and 10 nA, 50 fF photodiode plus 0 and 20 fF of pixel wire | at least 50 deg | 60.3 deg | 59.4 deg (fs_hot); 59.6 ff_hot, 61.2 ss_cold, 61.3 sf_cold | | met (targeted runs) |
| undershoot: 100 pA to 1.3 nA step, 0 and 20 fF of wire | at most 1 | not run | not run | | not run on this design |
| injector: misses over 10 mismatch seeds, untrimmed, with noise (tt) | 0 | not measured: a targeted run of the nominal and seeds 1 to 6 (12 simulations sharing 8 cores) passed the bench's then 60-minute limit; the limit is now 120 minutes | (tt only) | 1 miss at seed 1, 0 at seed 2 with the W=20 L=3 pair and 3 pF (comp helper's run) | not judged on this design |
| quiescent: column current, 100 pA a channel (tt) | at most 2.5 uA | not run | (tt only) | 1.28 uA (schematic, start of this issue) | not run on this design |
| model_tr: model T_R against the transistors (tt) | at most 20% | not built | | | pending |
| tolerance: T_R shift, gmin and abstol 1e-14 to 1e-15 | at most 2% | not run | not run | | not run on this design |
| flag_20p (stretch): 20 pA step (tt) | at most 20 ms | not run | (tt only) | no flag | missed at the start of this issue (stretch) |
| project core_area: the drawn core's bounding box | at most 10,000 um2 | 37,283 um2 | | | missed, pending (core run) |
| project noise_cover_quiet, noise_cover_inject, noise_step (R10) | at least 1, 1, 0.9 | 1.20, 1.29, 0.937 | 1.078 (ff_hot), 1.278 (sf_cold), 0.931 (sf_cold) | (the noise bench's .noise runs are of the schematic channel) | met (targeted runs) |
| project theta_mean, theta_sigma (R11), 10 seeds | 0.2 to 0.3; at most 0.04 | not run on this design | not run | 0.2436 and 0.0252 at tt with the W=20 L=3 pair (comp helper's run); θ 0.250 to 0.252 mean at tt, ss_cold and ff_hot with the W=6 L=10 pair | not run on this design (the pair is now W=12 L=5) |
| project headroom_vsg1 (R4) | at least 0.2 V | | 0.116 V (fs_hot, schematic) | | missed after three attempts, pending |

Planted faults: the 60 pA leak at A of channel 0 (design review R12, tests/faults/leak_a0_60p.patch)
is **not caught** on this design: with it channel 0's O_R is 0.726 to 0.744 over the five corners,
above the 0.7 limit, because the extracted channels' O_R rose to 1.06 to 1.09 (targeted ratio runs
with the patch applied by hand, commit e11df37); the fault stays on the pending list. The R6 fault
(one MNT unit's drain on VSS in channel 0, a redrawn core) was shown by hand on the second pass's
core (quiet: 5 false flags with it, none without); on this design it was not run.

CI in this session: `.ci/run` on a fresh clone of commit b15d3fd (the same design), with a read-only
copy of shared/ beside it and an empty HOME, built its venv, passed pytest (130 passed), drew the
core, and signed the core off (SIGNOFF OPEN: core_flag_50p met at the five corners, core_area
pending); its column sign-off was still running when the session ended, so no CI time is recorded.
Bench times on the extracted core: the step bench 4 min 50 s alone at tt; under a full load of 8
runs the step, weak and ratio benches pass 10 minutes, an inject seed with noise passes 36 minutes of
CPU.

Other figures: the drawn core's wiring (layout helper's extraction of the second pass, commit
50b5896): A 30.3 to 30.8 fF with at most 0.17 fF to any switching net, D 4.4 fF, N 7.1 to 7.5 fF, NP
4.9 to 5.2 fF, P 177 to 180 fF (88 fF of it G to P beside the MIM). The core bench's D peaks at 0.56
to 0.81 V (core run). pytest: 130 passed.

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

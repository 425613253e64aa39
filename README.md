# LECTO

LECTO is analog IP on SKY130 (sky130A): an eight-channel sub-nanoampere temporal-change detector for
one pixel column of a motion-triggered imager. Each channel is a four-transistor current-mirror
differentiator on a photodiode node; a brighter step of the photocurrent becomes a charge packet
through its integrating capacitor, a current comparator turns the packet into a pulse, and any
channel pulls one wired-OR line low, which a Schmitt trigger makes the column's FLAG. It flags a
50 pA step on a 100 pA pedestal, and a production tester checks it in the dark through a built-in
test injector. Supply 1.62 to 1.98 V, 0 to 70 C.

This is the first issue's state: the whole column as first-cut transistors, working at the typical
corner, with a bench for every transistor row of the specification. Corners, mismatch closure and
the drawn core come next; the model, the self-test sequencer and the datasheet after that
(signoff/pending lists every row, cell and fault not met or not built yet).

## Block diagram

```
  per channel k (x8; two cores of four channels and one bias each)

  Iph_k (bench photodiode, 50 fF)
    |  A_k
    +-- lecto_cmdiff ----------------------+      +-- lecto_comp -------------------------------+
    |   MP2  VDD -> A, gate G (mirror)     |  P   |  MPP diode on P; MNP 4 units sink I_p       |
    |   MP1  lvt follower A -> G, own well |------|  MPM copy of MPP -> D <- MNT 5 units         |  D
    |   MPB  tail, I_bias into G           |      |  cascodes on MPM and MNT, gates on VBC      |--> starved inverter
    |   C    2 pF MIM, G -> P              |      |  MCL rest clamp of D, gate on VBC           |    -> inverter -> MND
    |                                      |      +---------------------------------------------+
    |
    +-- lecto_inj: 9 units on VBI, drains steered to A or VDD (PED 2, C0 1, C1 2, C2 4 units)

  lecto_bias (IREF from the bench): VBP (tails), VBN (comparator units), VBC (cascodes, clamp), VBI (injector)
  lecto_pullup: res_high_po VDD -> LINE  <----  LINE (wired-OR, low on an event)  <----  MND of every channel
  lecto_schmitt: LINE -> FLAG (high on an event)
```

Cells (cells/, one subcircuit a file): lecto_cmdiff, lecto_comp, lecto_inj, lecto_bias,
lecto_pullup, lecto_schmitt (leaf blocks); lecto_channel (cmdiff + comp + inj, with the wire load at
A and P as explicit capacitors until the core is drawn), lecto_core (four channels and a bias),
lecto_column (two cores, pull-up, Schmitt trigger).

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

Each change has its failure note in docs/failures.md (what failed, its cause, its fix):

- C is 2 pF (32 um MIM), not about 1 pF: the charge packet of a 50 pA step was too small (item 1).
- MP2 is W=4 L=2 (same W/L as planned, a quarter of the gate on G): 45 degrees of phase margin at
  10 nA with W=8 L=4 (item 3).
- The comparator's threshold is theta = 1/4 with MNP 4 and MNT 5 units of W=1 L=20 (20 pA each), not
  1/8 with 8 and 9 units: the rest balance's sigma is near 4 to 5%, so 1/8 left one channel in 80
  flagging at rest (item 7).
- D has a rest clamp MCL (an nMOS follower from VDD on VBC) that holds it near 0.25 V, so MNT rests
  saturated and a weak step's packet reaches the trip (item 8). The starved inverter's source is a
  copy of MPP on P, since the comparator has no pMOS bias port (item 2).
- The injector steers its units' drain currents between A and VDD; the units stay on with their
  gates on VBI and their sources at VSS (source switching kicked A by 54 to 151 mV, item 4). Its
  units are W=0.5 L=20 (item 5).
- lecto_pullup has the ports LINE VDD VSS (the resistor's body terminal needs VSS).

## Use

Needs the tools of this machine kind: ngspice 45, the sky130A kit under $PDK_ROOT, make and
Python 3 (numpy, scipy, pytest; `.ci/run` makes a venv with them), and **signoff**, the project's
sign-off tool. signoff's last line is its verdict: only **SIGNOFF PASS** is signed off; SIGNOFF OPEN
means that all that failed is on the pending list (signoff/pending), which `make test` prints.

    make sim                                  # the main job: the column's step bench at tt, 27 C, 1.8 V
    make sim CORNER=ss TEMP=70 VDD=1.62       # any kit process (tt ss ff sf fs), 0 to 70 C, 1.62 to 1.98 V
    make test                                 # pytest, then signoff run signoff/lecto.toml, then signoff/pending

`make sim` runs benches/step.sp in plain ngspice with the process's models and, as the sign-off
corners do, high R and C for ss and sf, low for ff and fs; it prints the MIM density it used and a
table of each channel's T_R, O_R (for that 50 pA step, n of MP2 from the same run) and flag time.
`make testmode`, `make model`, `make layout lvs pex` and `make datasheet` stop with a message until
their issues are built.

## Files

- cells/: the subcircuits, sizes and their reasons beside each device.
- benches/: plain ngspice decks (one a bench, common parts in benches/inc/), their Python post
  scripts in benches/post/, and the loop bench benches/loop.py (a command bench: it breaks the loop
  at MP2's gate in a copy of lecto_cmdiff).
- meas/: the measurement code (numpy, scipy); tests/: pytest on synthetic waveforms in tests/cases/,
  the lint of cells/, and the planted fault of tests/faults/.
- signoff/lecto.toml: cells, benches, the project's rows and faults; signoff/lecto.limits.toml: the
  specification's locked rows and corners; signoff/pending: what is not met or not built.
- docs/review.md: the design review's findings and what closes each; docs/failures.md: each design
  failure, its cause and fix; doc/design_review.rst: the second review's cases.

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
    +------ lecto_cmdiff -------------------+       +------ lecto_comp ------------------------+
    |       MP2  VDD->A, gate G (mirror)    |   P   | MPP diode on P, MNP 8 units: I_p          |
    |       MP1  lvt follower A->G, own well|-------| MPM copy of MPP -> D <- MNT 9 units       |  D
    |       MPB  tail I_bias into G         |       | cascodes on MPM and MNT (gates on VBC)    |---> starved inverter
    |       C    2 pF MIM, G -> P           |       +------------------------------------------+     -> inverter -> MND --+
    |                                                                                                                 |
    +------ lecto_inj: 9 units on VBI, drains steered to A or VDD (PED 2, C0 1, C1 2, C2 4 units)                    |
                                                                                                                      |
  lecto_bias (IREF from the bench) -> VBP (tails), VBN (comparator units), VBC (cascodes), VBI (injector units)        |
  lecto_pullup: res_high_po VDD -> LINE <------------------------------- LINE (wired-OR, low on an event) <-----------+
  lecto_schmitt: LINE -> FLAG (high on an event)
```

Cells (cells/, one subcircuit a file): lecto_cmdiff, lecto_comp, lecto_inj, lecto_bias,
lecto_pullup, lecto_schmitt (leaf blocks); lecto_channel (cmdiff + comp + inj, with the wire load at
A and P as explicit capacitors until the core is drawn), lecto_core (four channels and a bias),
lecto_column (two cores, pull-up, Schmitt trigger).

## Results

RESULTS_TABLE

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

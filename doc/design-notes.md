# Design notes

The longer accounts behind the README: the drawn core, the injector's code 1 and C, theta's spread,
the planted faults, the noise source's quarter-step check, CI time, and where the design departs
from the plan. Each figure names the run that made it; a design failure is cited by its title in
Design failures.

## The drawn core

lecto_core (four channels and their bias) is drawn by one klayout.db script, layout/core.py, which
reads every device's size and nets from the schematic (cells/lecto_core.spice and what it includes)
and places them by name: rows of blocks with a routing channel between each two, one column per
channel and the bias in the middle. The four tails and the bias diode MP0 share one stack; each
channel's MPP lies between its two copy units MPM1 and MPM2, with narrow dummies, and its twelve VBN
units (MNT 7, the knee sink MNR 3, P's floor MNP 2) share one gate, interleaved; the recovery leg's
MPF/MPG stack sits in the pMOS row and MNX/MNH beside the units; the 36 injector units of
the four channels and the 16 VBI reference units form one array. Design review R21 found this
matching only partly drawn (on the layout before this issue's comparator): MPP and MPM were an A-B pair, not ABBA; no tail shares
MP0's centroid; each channel's PED, C0 and C1 groups sit 1.5 to 5.5 strips off the array's centre.
The four 6 pF MIMs (39 x 78 um) lie over the MPP/MPM row and rise past it over no device, their
bottom plate on P (over the injector rows P's plate coupled to the code lines); MP1 sits in its own
n-well on G; rings guard A and P; the nets that must stay quiet (A, P, D, M, Q, the starved
inverter's nA output O1, the switches' bias vh, the bias lines and the bias's inner nodes) keep a
free track on each side, away from the code lines, LINE and O2; every port and the probed inner nets
are labelled on metal in the top cell. signoff's drc (KLayout's deck and Magic's full rules), lvs
(netgen) and pex checks pass (the core's sign-off in the CI run of commit 015b068).

Its bounding box is 56,936 um2 (263.1 x 216.4 um; CI run of commit 015b068; 53,666 um2 before this
issue's comparator) against the plan's 10,000 um2: the project row core_area is missed and pending. The four integrating MIMs alone are 12,168 um2 of plate: C went
from 3 to 6 pF for the locked injector row ('The injector's code 1 met with C at 6 pF'). At 3 pF
(45,870 um2) a denser placement (the pMOS row beside the MPP/MPM pair under the MIMs, the bias
column's tall blocks out of the short rows) reached 36,677 um2, DRC and LVS clean, but lowered D's
peak by up to 19 mV, and the injector's code 1 then missed 13 of 80 trials against 8; it was not
merged. The devices' raw footprint is about 5,800 um2; laying the MIMs over the comparator and
injector rows needs a shield under P's plate, which, measured under one MIM, took P's wiring from
230.1 to 374.5 fF and D's peak from 0.728 to 0.652 V ('A denser core reached 36,677 um2'; worktree
runs of commit 038c496). The plan's way to the budget is design review R20: G on the MIM's bottom
plate, P on capm and met4 shielded by G's plate, and C at 3 pF or less once R19 is fixed. The GDS is
built by `make layout` (also in CI) and never committed.

## The injector's code 1 and C

At 3 pF the injector's code 1 (one 50 pA unit) missed in 8 of 80 channel trials over the ten seeds
(CI run of commit 038c496; the missed channels' D peaked at 0.35 to 0.44 V, under the starved
inverter's trip). The packet of a 50 pA step is I_p tau (1 - u + u ln u) with u = theta/x and tau
= (C + C_P) n_p U_T / I_p: a channel whose own theta nears the copy gain x gets almost no charge,
and theta's sigma is about 0.04 to 0.045 (row theta_sigma). With x = 0.405 at tt a channel missed
once its theta passed about 0.74 x, about 1.2 sigma: one channel in ten, as the seeds showed. At
6 pF tau doubles and x rises from 0.405 to 0.451 at tt (alpha = C/(C + C_P) from 0.90 to 0.95):
every trial trips, the least code-1 peak of D 0.54 V on the extracted core and 0.47 V on the
schematic ('The injector's code 1 met with C at 6 pF'; CI runs of commits 60b82c5 and be746c8). It
meets the row at these ten seeds, not by a wide margin: the schematic's least peak, 0.47 V (seed 10,
the seed whose channel missed at 3 pF), is near the starved inverter's trip (0.39 to 0.50 V over the
corners). theta_sigma, the rest balance's spread, does not depend on C and stays missed (four
attempts).

Costs of 6 pF, CI run of commit 60b82c5 against that of 038c496: area 53,666 against 45,870 um2;
the loop's least phase margin 59.0 degrees at fs_hot and 59.2 at ff_hot against 61.1 and 61.3 (the
limit is 50; the aim of 60 is missed by a degree); the largest 10 us supply rise with no flag 70 mV
at tt, ff_hot and sf_cold against 70 to 120 mV; the flag pulse 2.5 to 2.8 ms against 0.94 to 1.3 ms.
Gains: the flag of a 50 pA step 0.16 to 0.24 ms against 0.19 to 0.31 ms, and the least flagged step
at tt 40 pA against 45. Design review R19 (a packet from the copy, not from C) is the plan's way to
a smaller C with a margin counted in sigma.

## Theta's spread

Since the recovery leg (design review R16 to R19) the leg holds the clamp's current, so theta is set
by the counts of MNT and MNR and the MPF/MPG ratio; the MPP/MPM pair, half of theta's variance
before, drops out. Row theta_sigma (theta's pooled variance over its squared mean, at most 1/25) is
0.0041 to 0.0059 over the five corners and theta_mean 0.213 to 0.229 (CI run of commit 015b068, 10
seeds a corner). Before the leg it was 0.045 at sf_cold, missed after four attempts ('Theta's spread
sits at the 5 sigma line', 'Series units did not halve theta's spread').

## Planted faults

In the CI run of commit 015b068 (the comparator with the recovery leg): the 60 pA leak at A of
channel 0 (R12) fails row o_r; R3's fault with both of channel 0's C1 units removed clears bits 0 and
4 of the test mode's pass map (the drawn core serves both cores); the second R6 patch, MNT's sink cut
off D at its cascode, fails quiet and flag_50p_tt (channel 0 holds FLAG high). Not caught, and listed
misses in signoff/pending: R3's planted fault itself, one C1 unit removed (code 2 then steps 50 pA,
code 1's step, which the specification requires to trip, so no trip-or-no-trip rule on the specified
codes can see it: 'Design review R3's planted fault is not caught'), and R6's patch as planted, one
MNT unit of seven removed: the leg sets the clamp's current and takes the unit up, theta moving from
0.214 to 0.226 at tt ('One MNT unit removed no longer zeroes theta (design review R6's patch)'). In
the CI run of commit be746c8, with the comparator before the leg, the one-unit R6 patch was caught.

## The noise source's quarter-step check (design review R10)

Knots 15 us apart (scratch runs of commit 13713be): the quiet bench gives 0 false flags, the same
verdict as at 60 us; the inject bench at its nominal misses code 1 in two channels against one at
60 us, the same verdict. Its seeds were not run at the quarter step, and the check was not repeated
on the later layout.

## CI time

The CI run of commit 015b068 (2026-12-22) took 68 minutes on 8 cores (04:20 to 05:28 UTC) with a
schematic run of 22 benches on three cores beside it: pytest 1 minute, the core's sign-off 2, the
column's rows 56 (3,340 s, the new benches of design review R16 to R19 among them: trip over 10
seeds at five corners, quiet over 10 seeds at ff_hot, the cold-corner seeds and the comparator
replica's 100 runs) and its planted faults 11 (648 s); its make test stopped there on the two rows
then not pending, so `make datasheet` was run afterwards on the same clone. The aim of 45 minutes is
missed; CI's limit is 120. The CI run of commit b64171f (the same design and benches, those two rows
pending) exited 0 in 51 minutes with nothing beside it (make test 3,086 s; the column's rows 42
minutes, 2,529 s). Before this issue: 35 minutes in the CI run of commit be746c8 (a
schematic run beside it), 30 in that of bcadc48 (nothing beside it).

## Where the design departs from the plan

Each change has its note in Design failures (what failed, its cause, its fix), named here by its
title:

- C is 6 pF (a 39 x 78 um MIM), not about 1 pF: the charge packet of a 50 pA step was too small at
  1 pF ('The 50 pA step did not flag with C = 1 pF') and at 2 pF on the drawn core ('The drawn core
  did not flag a 50 pA step at any corner'), and at 3 pF the injector's code 1 missed in about one
  channel in ten over the mismatch seeds ('The injector's code 1 met with C at 6 pF'). It costs
  area and a degree of phase margin at ff_hot and fs_hot (59.0 against the aim of 60).
- MP2 is W=8 L=0.5 (W/L 16): V_A at sf_cold rose from 0.116 V to 0.255 V (design review R4);
  W=8 L=4 had cost phase margin ('Phase margin 45 degrees at 10 nA with no wire load').
- The comparator's threshold is theta = 1/4 (MNP 4, MNT 5 units of W=1 L=20), not 1/8 ('Untrimmed,
  one channel in 80 flagged at rest'), and since design review R11 it is set by unit counts alone
  ('The real threshold moved from 0.10 to 0.20 over the corners'). The pair is W=20 L=3, not W=6
  L=10: the same area, a lower slope factor and so more copy gain ('With θ at its unit-count value
  the injector's code 1 missed', 'The injector's code 1 missed at every seed').
- Since design review R16 to R19 (issue "LECTO in a real scene"), P's sink is a floor of 3 units
  and a recovery leg closed around D's clamp: MCL draws its current through the diode MPF, MPG
  copies it into H against the knee sink MNR, and MNX, a copy of H's diode MNH, pulls P. At rest the
  leg holds the clamp's current, so theta (0.23 to 0.25 over the corners) is set by the counts of
  MNT and MNR and the MPF/MPG ratio, not by the MPP/MPM pair; after a darkening MNX pulls about
  1.6 nA and P is back in about 0.7 ms; a brightening turns the clamp off and the leg lets go
  ('A brighter step after a darkening was lost (R16)', 'A leg that switched on above rest lost the
  step after a darkening', 'A leg that carried all of P's sink shrank the packet'). The copy is
  two MPP-size units against 10 MNT units (design review R19: twice the packet at the same C). The
  comparator's units carry 100 pA (VBN fed 1 nA), so the leg's inner nodes are fast against its
  loop with the drawn wiring on them ('The leg's loop rang on the drawn core and flagged a
  darkening at ff_hot'). C stays 6 pF ('C at 3 pF: the leg's loop rang or recovered too late').
- D has a rest clamp MCL (an nMOS follower on VBC) that holds it near 0.15 to 0.19 V ('With theta
  = 1/4, code 1 missed in channels with a high rest offset'). The starved inverter's source MPS sits
  on VBP, the tails' gate line (W=0.5 L=8, a few nA), so it does not follow P ('A darkening raised
  the flag at ff_hot (R17)'); MNI is W=0.42 L=2, a trip of 0.44 to 0.57 V ('D rested 0.06 to
  0.10 V under the trip at ff_hot (R18)').
- The injector steers its units' drain currents between A and VDD; the units stay on with their
  gates on VBI and their sources at VSS ('The source-switched injector kicked node A by 54 to
  151 mV'). Its units are W=0.5 L=20 ('The kit's ss section has no solution for a 0.42/20 nfet at
  small V_DS').
- The seeded noise at A is a smooth curve through seeded Gaussian knots 60 us apart (Catmull-Rom
  joins), not the plan's held trrandom steps, which cost the simulator about four time points each
  ('CI timed out in the column sign-off'); the inject bench has one such source a channel, scaled to
  the current its injector steers to A.
- lecto_pullup has the ports LINE VDD VSS (the resistor's body terminal needs VSS).
- The channel has no wire stand-ins at A and P any more: the extraction carries the wiring, and the
  loop and settle benches add 0 or 20 fF of pixel wire at A themselves.
- The column benches instantiate the two cores, the pull-up and the Schmitt trigger themselves
  (lecto_column's body, held equal to it by tests/test_column_dut.py), so that signoff can rename
  the probes of the drawn core's inner nets ('The signoff probes of the drawn core's inner nets
  failed in the column benches').

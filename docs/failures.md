# Design failures

Each failure met while building LECTO: what failed, its cause, its fix. Newest last. Runs named
"scratch" were development runs whose files were not kept; the figure that stands now is in the
README's results table, from the signoff run named there.

## Issue: the whole column at typical

1. **The 50 pA step did not flag with C = 1 pF (tt).** A first-cut channel (lecto_cmdiff with a
   22.5 um MIM, lecto_comp with VBC = 0.65 V, ideal biases; scratch run) saw D peak at 0.25 V
   against a trip near 0.34 V. Cause: at rest D sits near 50 mV, so the cascode MNC is in triode
   and D moves together with N over the long MNT units in triode; an AC probe of D (scratch run)
   read 43 fF at D = 0.05 V falling to 7 fF at 0.25 V, where the plan counted 3 fF. The charge
   packet of a 50 pA step, about (C + C_P) n U_T (x - theta - theta ln(x/theta)), was 4 to 5 fC
   against the 4 fC needed. Fix: C = 2 pF (32 um square; the packet scales with C + C_P and alpha
   rises to about 0.87, while the G pole hardly moves because C in series with C_P stays near
   C_P) and VBC lowered to about 0.5 V so that N stops rising, and D leaves N, at about 0.15 V.
   With both, the scratch channel flagged in 0.18 ms.
2. **The starved inverter had no bias in the comparator's ports.** The plan's lecto_comp ports
   (P VBN VBC LINE VDD VSS) carry no pMOS bias for the starving source. Fix: the starving source
   MPS is a copy of MPP with its gate on P (W/L 8 against 0.6, about 13 I_p). It tracks I_p, and as
   P falls in an event its current rises by the same ratio x as MPM's, which moves the trip point
   by only n U_T ln x (about 11 mV).
3. **Phase margin 45 degrees at 10 nA with no wire load (tt).** With MP2 at W=8 L=4 the loop bench
   (scratch run, stub bias) gave 84 degrees at 100 pA but 44.7 at 10 nA with 0 fF of wire and 55.1
   with 20 fF. Cause: MP2's 32 um2 gate is most of C_Gx on G, so the G pole sat too close to node
   A's crossover at 10 nA. Fix: MP2 at W=4 L=2 (same W/L, a quarter of the gate): 61.4 and 68.4
   degrees (scratch run).

## Bench failures

4. **The tolerance bench did not tighten gmin.** `option gmin=1e-15 abstol=1e-15` before `reset`
   left T_R identical to the last digit; a check with gmin = 1e-9 in the second run also changed
   nothing. Cause: `reset` reloads the deck's own `.option` line. Fix: the option line follows
   `reset` (the 1e-9 check then moved T_R by 96%, as it must).
5. **A post script read the supply as a waveform.** `echo "$&vdd"` after an analysis printed the
   node vector vdd (1,409 numbers), not the parameter. Fix: `.csparam vdd_set={vdd}` and the echo
   runs before any analysis.
6. **The inject bench ended on its last code edge.** The transient stopped at 821 ms, the last
   edge, so the kick window after it was empty and the post script stopped. Fix: 822 ms.
7. **The line bench read the recovery 37% short** (trtol 7 let the step grow through LINE's 70 ns
   recovery) and rounded the leakage drop to whole microvolts (difference of two `meas` results).
   Fix: `.option trtol=1`, checked against a 2 ns fixed-step run (0.2%), and the drop taken from the
   vectors themselves.
8. **The loop cannot be opened from the cell's ports.** Node A joins MP2's drain and MP1's gate
   inside lecto_cmdiff, so no deck can insert a probe from outside. Fix: the loop bench is a
   command bench that copies lecto_cmdiff from the netlist under test with MP2's gate on a probe
   node, and measures the return ratio by Middlebrook's double injection.

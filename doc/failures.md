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
   C_P); in the scratch run VBC was also lowered from 0.65 to 0.5 V so that N stopped rising, and D
   left N, earlier; with both the scratch channel flagged in 0.18 ms. The bias cell now gives
   VBC = 0.60 V at tt, and the rest clamp (below: 'With theta = 1/4, code 1 missed ...') removed the cause itself.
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

4. **The source-switched injector kicked node A by 54 to 151 mV (tt).** The plan switched each
   unit's source. Cause: the kit's charge model puts about 3 fC of channel charge in a 0.42/20 unit
   at 50 pA, so turning a unit on or off moves about 1 fC into A (about 15 mV a unit on 70 fF), and
   the floating source node drew its junction leakage through the units from A (3 to 8 pA off at
   ff_hot). Fix: the units stay on with their sources at VSS and a pair of small cascode switches
   steers each group's drain current to A or to VDD; the switch gates swing only to about 0.5 to
   0.8 V, from a replica in each injector. Kicks now: VBI 17 uV, A 1.0 mV at tt (signoff run 1).
5. **The kit's ss section has no solution for a 0.42/20 nfet at small V_DS.** The injector's
   operating point at ss did not converge (NaN), and a VBC string of 0.42/20 devices had none at
   ss. Cause: in the kit's ss section an nfet_01v8 of W = 0.42 and L above about 19.4 um has no
   solution for |V_DS| under about 0.05 V. Fix: injector units and their reference at W=0.5 L=20,
   comparator units at W=1 L=20 (MNT sits near 42 mV at rest), the VBC string at L = 10.
6. **The injector's LSB missed by 25% at one seed in ten.** The first bias copied IREF into the
   divider chain from one W=2 L=2 pair (about 9% sigma). Fix: IREF enters a diode of four W=2 L=8
   units and one more unit copies a quarter of it (about 3% sigma); the chain runs on unit counts
   only. Worst of 10 seeds: 14.5% (signoff run 1, row inj_current_mm).
7. **Untrimmed, one channel in 80 flagged at rest (inject row, seed 10 of 10).** With the plan's
   theta = 1/8 (MNP 8, MNT 9 units of 0.5/20) the inject bench's rest offsets over 10 seeds and 8
   channels spread with a sigma of 4.9% (signoff run 1), so 3 sigma (14.6%) exceeds theta; at seed
   10 channel 2 rested with D high, FLAG stuck, and all eight code-0 windows counted as misses.
   Cause: the MPP/MPM pair (60 um2 each, about 3% from the kit's pMOS mismatch alone) and the nMOS
   units together; a larger pMOS pair would lower the copy gain and the G pole (its gate area is
   most of C_P). Fix: theta = 1/4 with MNP 4 and MNT 5 units of W=1 L=20 (20 pA each): the sigma
   fell to 4.1% (signoff run 2), so theta is about 6 sigma; removing one MNT unit still gives
   theta = 0, as the planted fault needs.
8. **With theta = 1/4, code 1 missed in channels with a high rest offset, and one ss_cold channel
   never flagged (signoff run 2).** At six seeds of ten the code-1 window missed in the channels
   whose rest offset read 0.26 to 0.31, and the step bench gave no flag at ss_cold. Cause: charge,
   not the DC threshold (x for code 1 is near 0.69): the packet above threshold, about
   (C + C_P) n U_T (x - theta - theta ln(x/theta)), fell by a factor near 2.7, while D still had to
   rise from about 40 mV through the region where MNC and the MNT units are in triode (about 40 fF).
   Fix: the clamp MCL, an nMOS follower from VDD with its gate on VBC, supplies I_th at rest and holds
   D near 0.25 V (0.23 to 0.29 V over the corners), so MNT rests saturated and D's node is a few fF;
   in an event it turns itself off as MPM's copy passes MNT's sink. In a scratch channel bench the
   50 pA step then flagged at all five processes (0.08 to 0.20 ms), where ss at 0 C had not flagged,
   and a 30 pA step flagged at tt; the starved inverter's trip (MNI W=0.42 L=1) stays near 0.38 V,
   about 0.1 V above D's rest level, and FLAG stayed low at rest at every process.

## Bench failures

9. **The tolerance bench did not tighten gmin.** `option gmin=1e-15 abstol=1e-15` before `reset`
   left T_R identical to the last digit; a check with gmin = 1e-9 in the second run also changed
   nothing. Cause: `reset` reloads the deck's own `.option` line. Fix: the option line follows
   `reset` (the 1e-9 check then moved T_R by 96%, as it must).
10. **A post script read the supply as a waveform.** `echo "$&vdd"` after an analysis printed the
   node vector vdd (1,409 numbers), not the parameter. Fix: `.csparam vdd_set={vdd}` and the echo
   runs before any analysis.
11. **The inject bench ended on its last code edge.** The transient stopped at 821 ms, the last
   edge, so the kick window after it was empty and the post script stopped. Fix: 822 ms.
12. **The line bench read the recovery 37% short** (trtol 7 let the step grow through LINE's 70 ns
   recovery) and rounded the leakage drop to whole microvolts (difference of two `meas` results).
   Fix: `.option trtol=1`, checked against a 2 ns fixed-step run (0.2%), and the drop taken from the
   vectors themselves.
13. **The loop cannot be opened from the cell's ports.** Node A joins MP2's drain and MP1's gate
   inside lecto_cmdiff, so no deck can insert a probe from outside. Fix: the loop bench is a
   command bench that copies lecto_cmdiff from the netlist under test with MP2's gate on a probe
   node, and measures the return ratio by Middlebrook's double injection.
14. **The headroom sweep timed out at fs_hot.** A 992-point DC sweep needed dynamic gmin stepping at
    every point at fs_hot and had not finished after 30 minutes (signoff run 1). Fix: seven operating
    points from 80 pA to 10 nA, each with a point 2% above it for the follower gain (5.7 s at fs_hot).
15. **The headroom loop lost its vectors.** A `let` vector made after one `op` is not visible after
    the next `op`, which makes a new current plot. Fix: each point is appended to a file with
    `echo ... >>`, and a post script computes the figures.
16. **A small figure was taken for a missing unit prefix.** signoff read the flag time (0.19 ms
    against 20 ms) and the leakage drop (0.01 mV against 50 mV) as possibly mis-scaled. They are
    right as printed, so their benches list them in as_printed.

## Issue: the core drawn and extracted, with corners, mismatch and noise closed

Runs named "scratch" were development runs in a helper's work folder; their files were not kept.

### The drawn core (layout/core.py)

17. **LVS saw an extra device for every dummy.** netgen keeps a dummy strip whose gate is the stack's
    gate while its drain and source sit on the rail; it drops only a dummy whose terminals are all on
    one net. Fix: each stack's dummies have drain, source and gate on the stack's gate net.
18. **KLayout's li.5 and Magic's licon.7 failed on the tap strips' and guard rings' contacts**: the li1
    and tap edges were too tight around them. Fix: tap strips 0.45 um high, li1 0.33 um, and no ring
    contacts at the corners.
19. **Magic's licon.9 with psdm.5a**: a poly contact must be 0.235 um from p+ diffusion. Fix: gate
    contacts 0.24 um above the diffusion.
20. **nsdm.2 necks** where flipped and upright blocks of different heights merged their implants. Fix:
    each block's implant covers its whole footprint.
21. **MP1's VSS ring was drawn n+ outside its well**, because the ring's implant followed the device
    type. Fix: a ring's implant follows the ring's net.
22. **Two channels of each core missed the flag at tt on the first extracted core** (scratch run of the
    step bench): D carried 47 fF and A coupled 4.2 fF to C1_0, O2 and LINE. Cause: D's four devices
    sat in four routing channels, with MCL in the bias column. Fix: rows reordered and blocks flipped
    so that D, N, M and A each meet in one channel, MCL beside MNC in each channel, and A and D with
    free neighbour tracks.
23. **With MP1 in the pMOS row the VDD well left slivers** (nwell.1, nwell.2a, tap.10). Fix: a hole in
    the VDD well the full height of MP1's band, with the n-tap strips clipped to the well.
24. **The extracted bias moved when devices were split into fingers** (VBP by 38 mV, VBC by 29 mV,
    scratch extraction). Cause: MP0, the tails, MPP/MPM and MPS/MP2 were drawn as two fingers of
    W/2, which the kit's models bin as other devices. Fix: each of these drawn as one strip of the
    schematic's W (MPS, at W=16, as four fingers of 4 um, as MP2's W=8 once was).
25. **D carried 10 to 14 fF on the second pass** (extraction). Cause: D's and P's side lanes ran side
    by side in the twin stacks (5 to 7 fF between them), 15 um lanes rose from small blocks at the
    floor of a tall row, and MNI/MNO's O1 jumper passed D's gate. Fix: separate blocks, MPC in the
    nMOS row in its own well, blocks against their channel, MNI on its own: D 4.4 fF.
26. **Full-width dummies loaded P** (W=6 L=10 dummies on P's gate sheet cost 0.05 V of D's peak).
    Fix: W=0.5 dummies.
27. **A coupled 2.2 fF to cb_ped** (neighbouring spines 0.54 um apart). Fix: rail wires as shields
    beside the spines of A, P and M: A's largest coupling to a switching net 0.11 to 0.17 fF.
28. **VDD shorted to VSS** where a free track shared by two quiet trunks got shields tied to different
    rails. Fix: each free track is drawn once, on one rail.
29. **A layout-only fault patch did not run**: signoff extracts only a layout that matches its
    schematic, so a patch to layout/core.py alone stops at LVS, which is no catch. Fix: the planted
    patch gives channel 0 a copy of lecto_comp with one MNT unit's drain on VSS and signoff redraws
    the core (`build = "make layout"`); LVS matches and the extraction holds the bug.
30. **The signoff probes of the drawn core's inner nets failed in the column benches** ("no such
    vector xcol.xk0.xch0.xc.d"). Cause: signoff renames the probes of a drawn cell's inner nets only
    where the cell is instantiated in the deck itself, and the benches reached the cores through
    lecto_column. Fix: benches/inc/column_dut.sp instantiates the two cores, the pull-up and the
    Schmitt trigger itself (a pytest holds them equal to lecto_column's body), and the waveform
    reader finds a column written under the flat name (xk0.xch0_xc_d) by its schematic path.

### The comparator (design review R11) and its margin

31. **The real threshold moved from 0.10 to 0.20 over the corners** (design review R11). Cause: MNP's
    units sat at V_DS = V_P while MNT's sat under their cascode, and MPP (a diode) and MPM (under a
    cascode on VBC) at different V_SD. Fix: MNP under its own cascode MNPC on VBC, and MPP/MPM
    self-cascoded alike (MPP over MPPC, MPM over MPC, all gates on P), so that M sits where Q does:
    the real θ 0.243 to 0.245 at the five corners (scratch operating points).
32. **The P-node bench misread the copy gain** as 0.69; it was 0.37, for the first issue's cell too.
    Cause: the VCVS's current held the replica's 60 um2 gate displacement current (about 30 pA at
    the edge). Fix: the replica's own channel current is read.
33. **With θ at its unit-count value the injector's code 1 missed** (schematic, tt: 3 misses at seed 1,
    5 at seed 2). Cause: the copy gain of a 50 pA step (0.37) left x - θ near the charge packet's
    need; the first issue's design passed only because its real θ was 0.14. Attempts, each recorded:
    (a) the pair at W=20 L=3 (same area, slope factor 1.56 to 1.32): copy gain 0.40, 2 and 1 misses;
    (b) with C at 3 pF: copy gain 0.43, 1 and 0 misses (seeds 1 and 2 only; scratch runs);
    (c) more threshold units (MNP 9, MNT 11): the real θ fell to 0.209, near the row's 0.2, with no
    smaller spread, and was not kept. The pair was first drawn at W=12 L=5 (below: 'The drawn core did not
    flag a 50 pA step at any corner') and is now W=20 L=3 ('The injector's code 1 missed at every seed').
34. **The block-bench servo of R12 locked up**: its operating point settled with the gate at 8 V,
    where the drain's gate-induced leakage carried the forced current. Fix: V_SG limited to 0 to
    1.2 V with a 10 pF drain capacitor. An equal split of the self-cascode left MPM 1.5% above MPP
    (θ 0.225): the lower device is short and strong (W/L 8).
35. **The drawn core did not flag a 50 pA step at any corner** (second pass: D peaked 0.39 to 0.41 V
    against a trip of 0.39 to 0.50 V). Cause: the comparator's charge need with D's wiring (about
    30 mV of peak per fF). Fix: the margin work of the note above, 'With θ at its unit-count value the injector's code 1 missed' (copy gain, C = 3 pF, the starving source
    MPS at W=16 for a lower trip). Its W=20 pair broke the latch-up rule LU.3 when drawn (the pair's
    middle over 15 um from the ring's n-tap), so the pair is W=12 L=5 (the same area); the 39 um MIMs
    of channels 1 and 3 sit over the MPP/MPM row so that neighbours do not overlap. The extracted
    core then flagged at tt in 0.33 to 0.41 ms (D 0.69 to 0.86 V) and at sf_cold in 0.34 to 0.42 ms
    (scratch `signoff sim` runs of commit d20e5e0). Later (commit 090c667) the pair went back to
    W=20 L=3, its block's VDD ring giving the n-taps that LU.3 asks for.
36. **Channels 0 and 2 of the drawn core missed the flag at ss_cold** (signoff run of the core at commit
    cacb67b: D peaked 0.496 V against 0.59 to 0.60 V in channels 1 and 3). Cause: their 3 pF MIMs lay
    over the comparator rows, so P's bottom plate (met3) sat over D's wiring, while channels 1 and 3
    had theirs over the MPP/MPM row. Fix: channels 0 and 2 put their MIM over the injector rows: all
    four channels flagged at ss_cold in 0.49 to 0.56 ms, D 0.56 to 0.64 V (scratch `signoff sim` of
    the core bench). Later undone (commit a1ac0b5): over the injector rows P's plate coupled to the
    code lines, and all four MIMs now lie over the MPP/MPM row ('The injector's code 1 missed at
    every seed').

### Bench failures of this issue

37. **The step, weak and ratio benches timed out on the extracted core** (`minutes = 10`; the column
    signoff run of commit 50f69f7 at 8 runs at once). Cause: the extracted cores' 2,400 elements
    and parasitic capacitors made a 220 ms transient take over 10 minutes under load (4 min 50 s alone
    at tt, scratch run). Fix: their limits raised to 30 minutes (and 20 for the short benches).
    KLU in place of SPARSE did not speed the extracted transient up (16 s against 18 s for 8 ms of the
    quiet bench, scratch runs), so it was not adopted.
38. **`make pex` could not probe the extracted cores' inner nets** in plain ngspice (no signoff to
    rename them). Fix: tools/sim.py renames xk0.xch0.xd.g to xk0.xch0_xd_g, as signoff does, when it
    simulates an extraction.

### Noise at A (design review R10) and the headroom (R4)

39. **A current source's TRRANDOM with a delay never started** (the quiet bench's noise read zero;
    the noise helper's scratch run). Fix: the noise is a voltage TRRANDOM driving a VCCS at each node
    A, and the quiet and inject posts check that a unit source runs (rows noise_on_quiet,
    noise_on_inject).
40. **The seeded noise went stale when MP2 changed**: with MP2 at W=8 L=0.5 the comparator's noise
    referred to A grew to 277 times 2qI at 10 nA, and the rows noise_cover_quiet and
    noise_cover_inject (the benches' noise constants against the noise bench's .noise runs) failed.
    Fix: the constants re-sized (benches/inc/noise_a.sp). After the comparator's last change (C 3 pF,
    pair W=12 L=5) they still cover: 1.08 at worst (ff_hot, targeted runs of commit e11df37).
41. **V_A fell to 0.116 V at sf_cold and V_SG1 to 0.118 V at fs_hot** (design review R4). Cause:
    V_A = VDD - V_SG2 - V_SG1, and the lvt MP1's V_SG1 spreads 0.44 V from sf_cold (0.56 V) to fs_hot
    (0.12 V) at 100 nA; MP1's W/L, L, well and I_bias move both corners together, a regular-Vt MP1
    leaves no V_A, and an lvt MP2 would leak at A. So V_A(sf_cold) + V_SG1(fs_hot) is at most about
    0.39 V against the 0.45 V the two rows need. Three attempts (noise helper's schematic runs,
    tt/ss_cold/ff_hot/sf_cold/fs_hot): A1, MP2 W=8 L=1: V_A 0.191 V at sf_cold, phase margin down
    1.5 degrees; A2, MP2 W=8 L=0.5: V_A 0.255 V at sf_cold, phase margin 61.6 degrees at worst, kept;
    A3, MP2 W=16 L=0.5 and MP1 L=1.5: V_A 0.248 V, V_SG1 0.160 V at fs_hot, both rows missed and 3
    degrees of margin lost. headroom_vsg1 stays pending at 0.116 V (fs_hot).
42. **A 20 us noise hold timed out** (the quiet bench over 10 minutes at tt): each hold costs about
    four time points. Fix: 50 us holds (design review R10's longest), with a row that asks a held
    source to deliver at least 90% of its density over the comparator's band (0.928 at worst).
43. **The whole-band equivalence of the noise was wrong**: at 10 nA a 25 us hold delivered only 52%
    of the all-frequency noise power. Fix: the densities are integrated over the comparator's band
    (f_lo to f_hi of the transfer from A to D) only.

### CI time (issue 6)

44. **CI timed out in the column sign-off** (the last landing attempt of issue 6: the core sign-off
    passed, the column's had not ended at 120 minutes). Cause: the extracted column costs about
    25 ms a time point alone on a core (850 transistors, about four Newton iterations a point) and
    two to three times that with eight runs sharing the machine (8 MB of cache for 8 cores); and the held noise
    sources made a breakpoint every 50 us, where ngspice cuts its step to a tenth: about four points
    a hold. The inject bench took 356 s for its first 222 ms, where the same span with no noise
    took 158 s (tt, scratch runs). A first fix (a smooth source with raised-cosine joins, knots 40 us
    apart) still left a clean-clone CI run of commit 0a295a0 at 134 minutes (the column's rows 98, its
    faults 33): an inject seed took about 32 minutes on the loaded machine and the tol bench 17,
    and the inject bench's 32 noise expressions, one for each unit group, cost about a fifth of its
    run (one expression took about 40 us an evaluation on the loaded machine, against about 6 ms
    for the column's transistors). Fix: Catmull-Rom joins, whose flatter band lets the knots lie 60 us
    apart (the noise bench's share 0.944 at sf_cold, against 0.9); one source a channel, scaled to
    the current its injector steers to A; KLU as the solver of the long transient benches (a fifth
    less time on a loaded machine, scratch runs); the step, weak and ratio benches at 50 us steps;
    the tol bench's step at 2 ms after the operating point, not 10 ms; pytest and the two sign-offs
    side by side. The CI run of commit 13713be (a clean clone) then took 73 minutes: an inject seed
    17, the column's rows 61 and its faults 10. The plan's aim of 45 minutes is still missed.
45. **A random .param is drawn anew at every use.** `.param a=aunif(15, 5)` used twice in one
    B-source expression gave two values, and the hash's `x - floor(x)` went negative. Fix: a second
    .param holds the draw (`.param nz_a0={nz_ra0}`). Also, a .func's arguments and body go in as
    text: every argument and body is bracketed.

### Rows missed on the extracted column (CI runs of commits 0a295a0 and 13713be)

"Scratch runs" below are `signoff sim signoff/lecto.toml BENCH --corner tt` runs of 2026-12-21 on
the extracted core, at commit a1ac0b5 (the quiet layout) or 090c667 (MPP/MPM at W=20 L=3), and
plain ngspice runs of the inject deck with the noise off on the same extractions.

46. **The injector's code 1 missed at every seed** (row injector: 1 to 5 misses a seed in the CI run
    of commit 0a295a0, 1 to 4 and 1 at the nominal in the CI run of commit 13713be; codes 0, 2 and
    4 never missed). The missed channels' D peaked at 0.29 to 0.48 V against the starved inverter's
    trip of about 0.4 to 0.5 V. Two causes, found in turn:
    - **Wiring (channel 2's weak packet).** With the noise off the code-1 peaks were 0.70, 0.61 and
      0.51 V in channels 0, 1 and 2 (C_P was not the cause: taking channel 2's extra 25 fF out of
      its netlist raised its peak by 12 mV). A coupling audit of the extraction found P's MIM plate
      of channels 0 and 2 over the injector rows, coupling to the code lines, the switches' gates
      and vh; C0's lines coupling 10 fF into vh and the code lines into Q; O1 and O2 crossing A's
      spine. Fix (commit a1ac0b5): all four MIMs over the MPP/MPM row, MPI in D's row and MP2/MP1
      first in the pMOS row, and quiet routing (shields and own tracks) for A, P, D, M, Q, vh, the
      bias lines, n1 and p2. The noise-off code-1 peaks then lie within 0.64 to 0.68 V in all eight
      channels, but the seeds still missed 25 of 80 channel trials (scratch runs, 10 seeds).
    - **Mismatch against a small packet.** D's charge from a step is I_p tau x (1 - u + u ln u),
      u = theta/x, x the copy gain (0.405 at tt for 50 pA on 100 pA, P-node bench), tau = (C + C_P)
      n_p U_T / I_p (about 1.4 ms). At the nominal u is about 0.62 and D peaks at about twice the
      charge the trip needs, so a channel misses once its own theta passes about 0.74 x = 0.30:
      with theta's sigma of 0.034 to 0.043 over the seeds (theta bench) that is about 1.2 sigma, a
      miss in about one channel of ten, as the seeds show.
    Attempts, each recorded: (a) to (c) in 'With θ at its unit-count value the injector's code 1
    missed' (the pair at W=20 L=3 on the schematic, C at 3 pF, more threshold units); (d) the quiet
    layout above (misses 25 of 80 to start with); (e) MPP/MPM at W=20 L=3 on the drawn core (commit
    090c667: the slope factor n_p 1.41 to 1.34, x 0.405 at tt, the noise-off code-1 peaks 0.75 to
    0.78 V, 9 misses in 64 channel trials over 8 seeds in scratch runs; the CI figure is in the
    pending list); (f) analysis of C at 4 pF: a third more charge, which moves the miss line from
    u = 0.74 to about 0.77, still within 1.5 sigma. Zero misses in 80 trials needs theta + 3 sigma
    under the miss line: a copy gain of about 0.47 with theta at 0.25, where a pair of equal
    mirrors gives at most r - 1 = 0.5 for r = 1.5 and the drawn core 0.405, or theta's sigma
    halved (four times the pair's and the units' area, whose gate capacitance at P costs phase
    margin). The levers left: an MPM k times MPP with k (1 + theta) MNT units (k times the charge
    into the same D), or a trim. Open (pending).
47. **A 1.2 nA step undershot two or three times** (row undershoot, every corner: one to three
    channels of each core with no wire, channel 0 with 20 fF; CI runs of commits 0a295a0 and
    13713be). Cause: channel 0's loop had 59.4 to 61.3 degrees of phase margin (a damping near 0.6,
    whose second excursion is about 1% of the step, the row's line), and the channels' drawn wiring
    at P (channels 0 and 2 carried about 50 fF more, their MIMs over the injector rows) and at A
    differed. Fix: the quiet layout of commit a1ac0b5 (MIMs over the MPP/MPM row) and the pair at
    W=20 L=3 (commit 090c667): the loop bench then gives 61.1 to 63.1 degrees over the five corners
    and the settle bench 0 undershoots at each (scratch runs).
48. **VBI dipped by up to 555 uV after a code edge** (project row vbi_kick, tt, against 360 uV; 17 uV
    on the schematic in the first issue), 10 to 30 us after the edge and mostly downward. Cause: the
    drawn core's couplings to the injector's nodes: VBI's bars in the injector array ran beside the
    steered drain nodes (7 to 11 fF to each channel's d_c2, 2 to 3 fF to d_ped and d_c1), and C0's
    lines coupled 10 fF into the switches' bias vh, which moves every d_x of a channel together.
    Fix (commit a1ac0b5, with the quiet layout of the note above): VBI's array without VBI bars
    (the bars on metal 2, VBI from its own lane; d_c2 to VBI 3 to 4 fF) and vh routed as a quiet
    net: the kick 169 uV at tt (scratch run). The two changes went in together, so which one carried
    the dip was not run apart. The same audit found the LINE wire crossing the bias's cascode node
    n1, so that each flag edge kicked VBP, the tails' currents and A (about 1.6 mV); n1 is now a
    quiet net too.
49. **A flag at ff_hot began with a 2.5 us glitch** (row flag_width, 0.00245 ms against 0.05 ms:
    channel 4 of the step bench at ff_hot, CI run of commit 61bc2fa). As D neared the trip, at one
    time point O2 stood at VDD, LINE at 9 mV and FLAG high, D 4 mV lower; at the next all were back,
    with LINE above VDD (2.1 V), and the real flag followed 5 us later. Cause: the starved inverter's
    output O1, a nA node, coupled 3.0 fF to LINE in channels 0 and 2 of each core (and 0.9 to 1.8 fF to
    code lines in channels 1 and 3), so LINE's fall pushed O1 down through MND: a loop closed by
    wiring, which the solver crossed in one step and undid in the next. Attempt: hysteresis in the
    starved inverter (half of MPS switched off by O2, a trip about 25 mV lower once tripped) left the
    glitch as it was (2.5 us, the same channel) and brought O2 into the pMOS row (0.05 fF to A, one
    undershoot at tt), so it was taken out again. Fix: O1 is a quiet net in layout/core.py (its own
    tracks, free neighbours): O1 to LINE 0.1 to 0.2 fF and to the code lines 0.1 fF; the step bench
    at ff_hot then gives flag widths of 1.17 to 1.20 ms and the settle bench 0 undershoots at tt
    (scratch runs).
50. **Theta's spread sits at the 5 sigma line** (row theta_sigma, the pooled variance of theta over its
    squared mean at most 1/25: 0.045 at sf_cold and 0.044 at ss_cold in the CI run of commit
    59a1941; 0.034 at worst in that of commit 61bc2fa, 0.0385 in that of 13713be). The circuits
    of 61bc2fa and 59a1941 differ only in O1's routing, yet their seeds give other thetas channel by
    channel: signoff draws each device's mismatch in the order of the extracted netlist, which a
    layout change reshuffles, so each run is a fresh sample of 80 channels and its figure moves by
    about 16% (one standard error of a variance from 80 values). Cause: the spread itself is near the
    row's line: a replica of one comparator (its MNP and MNT units, cascodes, MPP/MPM and MPPC/MPC at
    the cell's sizes, VBN and VBC from ideal sources, D held at 0.24 V) gives sigma 0.045 on a mean of
    0.20 over 80 mismatch draws at tt (variance over squared mean 0.050; scratch run). Attempts:
    (a) more units (MNP 9, MNT 11; 'With θ at its unit-count value the injector's code 1 missed'):
    no smaller spread; (b) the pair at W=30 L=3 in the replica: sigma 0.040 (variance over squared mean 0.042),
    too little for half again the pair's gate at P; (c) units of four times the area at the same
    current (W=2 L=40 or W=1.5 L=30): the kit's nfet_01v8 has no model bin past L = 20 um ("could
    not find a valid modelname"). Left: each unit as two W=2 L=20 devices in series (four times the
    area, half the sigma), with the bias's VBN reference units alike. Open (pending).

## Issue: the model, the self-test sequencer with its OpenROAD flow, and the datasheet

51. **The flow's final metrics gave no corner's own slack** (bench selftest_flow, first flow run of
    flow/run.sh, 2026-12-21). With CORNERS = slow fast, the metrics finish__timing__setup__ws and
    finish__timing__hold__ws of OpenROAD-flow-scripts hold only the worst of both corners, and a
    large slack is rounded to 0.01 ns (7996.78 for 7996.7824), so the bench could not print each
    corner's slack, and its cross-check against the metric at 1e-3 ns refused a clean result. Fix:
    flow/corner_slack.tcl runs as POST_FINAL_REPORT_TCL in the flow's final session (routed,
    extracted, clocks propagated) and writes each corner's worst setup and hold slack
    (`worst_slack -corner`) to 6_corner_slack.rpt; the bench reads that, and its worst of the two
    must equal the flow's metric within 0.01 ns.
52. **A pure exponential MP2 missed the transistors by 11% over 80 pA to 10 nA** (the model bench
    at tt, `signoff sim signoff/lecto.toml model --corner tt`, scratch runs of 2026-12-21). The plan's
    MP2, I0 exp(V_SG/(n U_T)) fitted from 80 pA to 10 nA on MP2's block bench, gave n = 1.418 and
    currents up to 10.8% off; too shallow at 100 pA, it made the model's V_A excursion for a 100 pA
    step on 100 pA 25.8 mV against the transistors' 24.1 mV and its T_R 41.6 against 39.2 us
    (tr_err_pct 5.9). Cause: toward 10 nA MP2 (W=8 L=0.5) leaves weak inversion; its local slope
    factor rises from 1.31 at 100 pA to 1.66 at 10 nA. Fix: MP2 in lecto_channel.va is the EKV
    interpolation i_s ln^2(1 + sqrt(I_w / i_s)) of the exponential I_w (n2 = 1.281, i_s = 26 nA at
    tt): within 0.3% over the range, tr_err_pct 0.21 (the same command).
53. **The comparator's fitted threshold fell to 0.17 against 0.236 at rest** (the same runs).
    Fitting theta with the charge need q_th to the trip times of the forced-P bench (copies x = 0.32
    to 1.19) gave theta = 0.174: a model that trips, slowly, on copies of 0.17 to 0.24 that leave
    the transistors at rest. With theta held at its rest value (I(MCL)/I(MPM)) and q_th fitted with
    the clamp's fade v_cl, a copy near threshold (x = 0.263, 974 us) left the fit 24% off. Cause:
    the charge a trip takes seems to grow with the excess current (2.1 fC at x = 0.26 and 0.32, 3.8 fC
    at 1.19): part of each trip time is the inverters' response, not charge on D. Fix: the model's EV
    follows D's trip through a first-order lag whose delay t_inv is fitted too (18 us at tt), theta
    stays the rest value: the fitted trip times lie within 13% from x = 0.26 to 1.19.
54. **The test mode's first runs ended in a time reversal** (bench testmode at tt, `signoff sim
    signoff/lecto.toml testmode --corner tt`, first runs of 2026-12-21, and the same on a faulted
    copy). At DONE ngspice printed "Error: time reversal (0.821045->0.8210411268) in Icarus Shim
    VPI!", which voids a signoff run, though the data were whole (map 255). Cause: with d_cosim's
    default output delay of 1 ns, an output change inside an analog step makes d_cosim cut that step
    back to the change; at DONE, 20 us after the last window's return edge, the solver shortened the
    cut step once more, to 3.9 us before the change, behind the time the Verilog had already reached.
    Fix: d_cosim's delay is the largest time step (50 us), so no output change cuts a step: every
    output reaches the column 50 us after the Verilog's change, one shift for all (0.2% of a window).
    The runs then ended clean (map 255 at tt and ff_hot).
55. **Design review R3's planted fault is not caught** (fault c1_unit_removed: one of channel 0's two
    C1 units with its drain on VSS; `signoff sim signoff/lecto.toml testmode --corner tt` on a
    patched copy, 2026-12-21). The pass map stays 255: the faulted channel's code-2 window, now a
    50 pA step as code 1's, peaks D at 0.753 V (code 1: 0.756 V; healthy code 2: 1.754 V) and flags.
    Cause: the self-test judges each code by trip or no trip, and every step of one unit or more trips
    a healthy channel, so a group that lost units but not all of them passes. The drawn core serves
    both cores, so a layout fault sits in channels 0 and 4. With both C1 units removed (fault
    c1_units_removed) code 2 steps nothing and the map is 238: bits 0 and 4 alone cleared. Open: the
    design and the fault are left as they are; catching a partial group needs a window whose step
    trips only with the whole group.
56. **Series units did not halve theta's spread** (row theta_sigma; fourth recorded attempt; schematic
    scratch runs of 2026-12-21 in a worktree of commit b3a87fb, `signoff sim signoff/lecto.toml theta
    --schematic --samples 10` at sf_cold and tt, not merged). Each MNP and MNT unit, and each VBN
    reference unit of the bias, as two nfet_01v8 W=2 L=20 in series (the W/L of one W=1 L=20 unit on
    four times its gate area) kept the nominal theta (0.237 to 0.246 over the five corners, 0.003 over
    the cell's) and I_p within 1%, the flag (0.145 against 0.138 ms at tt) and the phase margin, and
    cut the units' own share of theta's variance over squared mean from 0.0081 to 0.0016 at sf_cold.
    Cause of the small gain: the share of each group, taken from paired runs with that group's
    mismatch scaled away (the kit's mismatch goes as 1/sqrt(W L mult), and mult enters nothing else),
    is at sf_cold: the MPP/MPM pair 0.0155 of the 0.0311, the units 0.0081, the four cascodes and
    self-cascodes 0.0053, MCL's replica in the bench 0.0017. Over four draws of ten seeds (--seed 1 to
    4) the cell gives 0.0328 +- 0.0035 and the variant 0.0317 +- 0.0032 at sf_cold; one draw of ten
    seeds moved from 0.024 to 0.044 on the same cells, about the distance to the row's 0.04, so a
    single ten-seed figure cannot settle a change of 20%. Cost: 2,760 um2 of gate more per core.
    Left: the pair (half of the variance; twice its area cost 10 degrees of phase margin at 10 nA), an
    MPM k times MPP with k (1 + theta) MNT units, and larger self-cascodes (0.8 to 2 um2 each, a
    sixth of the variance). Open (pending).
57. **The flow stopped in CI at the floorplan** (bench selftest_flow, CI run of commit d5b6e08, which
    was stopped once this was seen: its figures were the failing 1e6). OpenROAD-flow-scripts' make
    said "No rule to make target .../2_1_floorplan.sdc, needed by .../2_floorplan.sdc". Cause: `make
    test` runs `make -j3`, and its MAKEFLAGS (-j3 and the job server) reached flow/run.sh through
    signoff's environment, so the flow's make built its steps in parallel, out of the order its
    rules need; the worker's own runs (signoff sim, no make above it) never saw it. Fix: flow/run.sh
    unsets MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES before the flow's make; under a parent
    `make -j3` it then closes as before (275 s, setup and hold slack positive, 0 DRC, 498 cells;
    scratch run of 2026-12-21).

## Issue: the drawn core's area (project row core_area, the plan's 10,000 um2)

58. **A denser core reached 36,677 um2, not 10,000, and cost the injector's margin; not merged**
    (first attempt at a denser scheme; runs of 2026-12-21 by `signoff sim` and `signoff run
    signoff/lecto_core.toml` in a worktree of commit 038c496, folders not kept: "before" runs of
    038c496 itself, "after" runs of the change). The layout script then placed the pMOS row beside
    the MPP/MPM pair under the MIMs (the MIM row was 44.5 um tall for a 7.7 um wide pair), moved
    the injector's pMOS into the replica row in own n-wells (not under P's plate), took the bias
    column's tall blocks out of the short rows, and laid the bias MIMs over the bias pMOS:
    244.7 x 149.9 um, DRC and LVS clean, core_flag_50p met at the five corners. Three couplings
    its extraction showed were fixed within it (VBI beside LINE, 2.71 fF, made a quiet net: 0.04 fF;
    a free-track rail skipped whole wherever it overlapped a rail already drawn, leaving VBC's trunk
    bare beside the O1s: rails drawn in pieces; G0 to G1 9.4 fF, made quiet nets: 5.7 fF against
    2.0 at 038c496, not fixed whole). Its cost at tt, before against after: D's peak in the step
    bench 0.737 to 0.753 V against 0.731 to 0.744 V (1 to 19 mV lower over the corners in
    core_step), the flag 1 to 2% later, the loop's least phase margin 62.1 against 60.8 degrees,
    P0 to P1 1.41 fF against 0.45 (plates 2.9 um apart), and the inject bench's code 1 missed in
    13 of 80 channel trials over the ten seeds against 8 (by seed 0, 4, 0, 2, 2, 1, 1, 2, 0, 1
    against 1, 1, 1, 0, 0, 0, 1, 2, 1, 1; none at the nominal in either). A new layout redraws
    every seed's mismatch ('Theta's spread sits at the 5 sigma line'), so 13 against 8 lies
    within the draws' spread, but it leans the way of D's lower peaks, on the locked row that already misses. So the product kept the
    layout of commit 038c496 (45,870 um2; C went to 6 pF after, note 'The injector's code 1 met with
    C at 6 pF'); the attempt's script is not in the repository.
    Why the budget is out of reach at these sizes: the four 3 pF MIMs are 6,084 um2 of plate and
    the bias's four 1,252; the devices' raw footprint, (W + 0.53)(L + 1.15) um summed, is about
    5,800 um2. Under 10,000 um2 needs nearly every device under a MIM, so MIMs over the injector
    and comparator rows, where P's plate took the code edges and D's wiring before (notes in the
    layout script), with a shield between them. A metal-2 plane on VSS under channel 0's MIM alone,
    measured once (core_step at tt, same worktree): P0's wiring 374.5 fF against 230.1, channel 0's
    D peak 0.652 against 0.728 V, its flag 0.2815 against 0.2505 ms; shielding every plate would
    take about a tenth of D's peak. A smaller C (2 pF) left code 1 short at two seeds before
    (note 'With θ at its unit-count value the injector's code 1 missed'). Each way to the budget
    spends the charge packet that the injector row lacks. Open (pending core_area).

## Issue: the injector's code 1 (locked row injector)

59. **The injector's code 1 met with C at 6 pF** (seventh recorded attempt on the row; CI runs of
    commits 60b82c5 and be746c8). C went from 3 pF (39 um square) to 6 pF (cap_mim_m3_1 W=39
    L=78, drawn upward past the MPP/MPM row over no device, so the column pitch stays). On the
    schematic at tt (scratch run of the same cells, ten seeds) the least code-1 peak of D rose
    from 0.33 V (seed 10, a miss) to 0.47 V and the other seeds' by 0.3 to 0.7 V; on the extracted
    core code 1 then tripped in all 80 channel trials, the least peak 0.544 V (seed 2; 0.35 to
    0.44 V in the eight missed trials at 3 pF). Why more than the analysis of attempt (f) above
    ('The injector's code 1 missed at every seed', a third more charge for 4 pF) gave: the copy
    gain rose too (0.405 to 0.451 at tt, 0.440 at worst; alpha = C/(C + C_P) 0.90 to 0.95, and P's
    own capacitance share fell), so u = theta/x fell for every channel, and the packet's factor
    1 - u + u ln u grows fast as u falls from near 1. Costs, CI run of commit 60b82c5 against that
    of 038c496: the core's area 53,666 against 45,870 um2 (row core_area, already missed); the
    loop's least phase margin 59.0 degrees at fs_hot and 59.2 at ff_hot against 61.1 and 61.3 (the
    locked limit is 50; the aim of 60 is missed by a degree: P's larger plate and G's larger top
    plate); the largest 10 us supply rise with no flag 70 mV at tt, ff_hot and sf_cold against
    70 to 120 mV (the row's 50 mV holds); the flag pulse 2.5 to 2.8 ms against 0.94 to 1.3 ms
    (tau doubled). Gains besides the row: the flag of a 50 pA step 0.16 to 0.24 ms against 0.19 to
    0.31 ms, and the least flagged step at tt 40 pA against 45. theta_sigma does not move (its
    bench holds the rest balance, which C does not enter). The P-node bench's charge packets now
    reach 160 fC: a packet drawn from P moves it by Q/(C + C_P), so the least flagging packet
    doubles with C (60 fC at tt at 3 pF; none of the old list's packets up to 60 fC flagged at
    ss_cold with 6 pF).
60. **The quiet bench's noise fell to 0.876 of its rms in one run** (row noise_on_quiet, 1 nA run at
    sf_cold, CI run of commit 60b82c5; the other runs 0.93 and 0.95). Cause: tran's maximum step
    was the knot spacing nz_t (60 us), and the circuit sees the seeded source only at its time
    points, joined by straight lines: with C at 6 pF that run took its longest steps with the points
    between the knots, and the path carried less of the curve's power. Fix: the maximum step is
    nz_t / 2 in both noise benches (benches/inc/noise_a.sp), so a point lies within a quarter
    interval of every knot: 0.987 in every quiet run at tt and sf_cold (scratch run), 0 false
    flags.

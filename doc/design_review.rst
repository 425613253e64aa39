Second review of the LECTO plan
===============================

The cases of the second review of the plan (read, not simulated), as this project took them up.
Each is entered here in the project's own words only where it held for the plan; its state names
the bench or row that shows it.

Case 1: no row checked the injector's absolute currents
--------------------------------------------------------

The inject bench counts trips, and trips depend on contrast only: units carrying three times their
current give the same contrasts (1.5, 2, 3 from a 300 pA pedestal) and the same zero misses. In
production such a test would pass a channel whose leakage at A hides a real 50 pA step. The case
held for the plan: no bench measured the pedestal or the code currents.

State: fixed. The injector current bench (``benches/injcur.sp``) measures the pedestal and each code's
added current at node A, with the bias cell in the loop, and prints the worst error against 100,
50, 100 and 200 pA; the project's rows ``inj_current`` (every corner) and ``inj_current_mm``
(10 mismatch seeds at tt) hold it within 25%. The bias divides IREF by unit counts only (100 nA
to 50 pA in three mirrors of identical units), so corners hardly move the ratio.

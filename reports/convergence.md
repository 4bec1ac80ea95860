# Convergence of the ihp-sg13g2 pad decks

The first slice's search budget for a further convergence failure was at most 16 probe decks,
each under a minute (issue "The method on its first cells", section 1). None was needed: with
the two adaptations of `duty_drift/netlist.py` (`antenna_tt0`, `rppd_bulk`), every deck of the
characterisation runs converged, so no probe deck was written.

| deck | cells | corners | runs |
|---|---|---|---|
| `logic_op.sp` (one .op a legal pattern) | sg13g2_IOPadOut4mA, sg13g2_IOPadIn | 25 C and 400 K | r20261219T2130Z-e71213, -b2865e, -a1d60b, -efa74b; again r20261219T2212Z-5806a3, -31a053, -b39181, -0ae17e |
| `delay_slew.sp` (every grid, midpoint and refinement point) | both | ref (25 C), eol (400 K) | the same eight runs (reports/first-cells.md names the later four) |
| `pin_cap.sp` | both | ref, eol | the same eight runs |

The second four runs remade the committed fragments with the same sources; their tables are
the first four's to the last printed digit (only the run names in the fragments changed).

signoff's own logic and arcs runs on the same netlists converged as well (`make signoff`,
SIGNOFF OPEN only for the cell that the kit-median gate left out of the ref library).

What was seen without the adaptations, in the tests that keep it (`tests/test_adaptations.py`):
the untied `sub!` of `sg13g2_SecondaryProtection` gives a singular matrix at 25 C and at 400 K;
the kit's own antenna diode cards are not simulated in a pad transient here, as the plan's
probe found them to stall every IO cell transient (architecture, section 5).

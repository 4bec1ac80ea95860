# Convergence of the ihp-sg13g2 pad decks

The first slice's search budget for a further convergence failure was at most 16 probe decks,
each under a minute (issue "The method on its first cells", section 1). With the two
adaptations of `duty_drift/netlist.py` (`antenna_tt0`, `rppd_bulk`), every deck of the
characterisation runs of the first two pads converged, so no probe deck was written for them.

| deck | cells | corners | runs |
|---|---|---|---|
| `logic_op.sp` (one .op a legal pattern) | sg13g2_IOPadOut4mA, sg13g2_IOPadIn | 25 C and 400 K | r20261219T2130Z-e71213, -b2865e, -a1d60b, -efa74b; again r20261219T2212Z-5806a3, -31a053, -b39181, -0ae17e; again r20261219T2240Z-3775f7, -f16f46, -b6031b, -379ac8 |
| `delay_slew.sp` (every grid, midpoint and refinement point) | both | ref (25 C), eol (400 K) | the same twelve runs (reports/first-cells.md names the last four) |
| `pin_cap.sp` | both | ref, eol | the same twelve runs |
| `logic_op.sp`, `delay_slew.sp`, `three_state.sp`, `pin_cap.sp` | sg13g2_IOPadTriOut16mA, sg13g2_IOPadInOut30mA | ref, eol | r20261219T2240Z-25afab, -13a13e, -168844, -fedd26 |

The later runs of the first two pads remade their fragments; their tables are the earlier
runs' to the last printed digit (only the run names in the fragments changed).

## The three-state pads

Probe decks of this session (six, each under a minute):

- The `.op` of sg13g2_IOPadTriOut16mA with c2p_en = 0 and the pad held at 3.3 V did not
  converge with the board's source in series with 1 mohm, 1 ohm or 10 ohm ("gmin stepping failed",
  "source stepping failed"), and did with 50 ohm; so a disabled pad is held through 50 ohm
  (`duty.R_HELD`). Left floating, as design review R1 says it must not be, the same point
  failed too.
- At 400 K some patterns' operating points meet "singular matrix" at a PSP internal node
  (`#SI`, `#NOI`) on the first Newton solve, which ngspice then solves by dynamic gmin
  stepping ("Dynamic gmin stepping completed"). `spice.run(op_stepping=True)` accepts exactly
  that shape in operating-point decks (`logic_op.sp`), and nowhere else
  (`tests/test_oplog.py`). The fresh netlist of sg13g2_IOPadTriOut16mA at 400 K meets the
  same in the operating point of its enable transients, which is refused; that corner is not
  built yet (a listed miss in `tests/test_invariants.py`, row `duty-drift:corners:fresh`).
- Every transient of the four runs above converged.

signoff's runs on the same netlists: arcs converged everywhere; its logic bench leaves the
disabled inout pad of sg13g2_IOPadInOut30mA floating, and that operating point does not solve
at 25 C (row `sg13g2_pads:logic:sg13g2_IOPadInOut30mA/ref/run` of `signoff/pending`).

What was seen without the adaptations, in the tests that keep it (`tests/test_adaptations.py`):
the untied `sub!` of `sg13g2_SecondaryProtection` gives a singular matrix at 25 C and at 400 K;
the kit's own antenna diode cards are not simulated in a pad transient here, as the plan's
probe found them to stall every IO cell transient (architecture, section 5).

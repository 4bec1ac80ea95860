# sky130_fd_io__top_gpiov2 at the kit's corner

Written from the runs it names: the characterisation records of runs r20261220T1410Z-06070d
(OUT -> PAD) and r20261221T1139Z-75185b (PAD -> IN) in `build/char` (not committed), their
committed fragments in `liberty/sky130/ref/sky130_fd_io__top_gpiov2/`, the output of
`make kit-median` on them, `reports/cost.md` and `make signoff-full`. Not run: the arcs
OE_N -> PAD and PAD -> IN_H, and any aged corner of this pad (signoff/pending).

## What was run

- Mode: DM = 110 (strong push-pull), SLOW = 0, VTRIP_SEL = 0, IB_MODE_SEL = 0, the other
  static control pins at the levels of `pads/sky130/sky130_fd_io__top_gpiov2.toml`; the kit's
  corner: tt, VCCD 1.8 V, VDDIO 3.3 V, 25 C, fresh. Each arc on the kit's index grid of its
  timing group of that mode (the `when` of the pad file), thresholds 50% and slews 20/80%.
- The netlist: the kit's `sky130_fd_io.spice` closure, flattened, with one adaptation
  (`esd_nfet_bin`; its effect on PAD -> IN at one point is at most 0.9 ps, 0.045%:
  `reports/adaptation-effect-sky130.md`, run r20261220T1332Z-da374a).
- Simulator: the options of `kits/sky130.toml` (chgtol 1e-14, not signoff's 1e-16: with 1e-16
  the kit's least slew stalls every transient with the driver off), a max step of the stop
  time over 500 (OUT -> PAD) and 1000 (PAD -> IN), refinement rule `edges`. The reasons and
  probes stand in `kits/sky130.toml`; no step study of this kit has been run (pending row
  `duty-drift:steps:sky130`).

| arc | run | workers | final grid (slews x loads) | refinement passes | worst midpoint of the final grid | ngspice user s |
|---|---|---|---|---|---|---|
| OUT -> PAD | r20261220T1410Z-06070d | 4 | 7 x 13 (loads 6.49, 9.52, 12.55, 34.26, 52.94, 320.71 pF added) | 2 | 0.817 of signoff's bound (fall_transition at 0.385 ns, 24.92 pF) | 18102 |
| PAD -> IN | r20261221T1139Z-75185b | 6 | 14 x 7 (slews 1.05, 2.09 ns added) | 2 | 0.334 of signoff's bound (fall_transition at 975 ns, 0.0374 pF) | 9568 |

IN's function is `(PAD)`: the kit's `(PAD&!INP_DIS)` with INP_DIS static at 0, a pin the
written cell does not have. The PAD -> IN part declares OUT and OE_N as well, which PAD's
function and three_state name.

## Pin capacitance (charge over swing, the driver off)

| pin | ours rise / fall pF (runs r20261220T1410Z-06070d and r20261221T1139Z-75185b, equal in every written digit) | kit's capacitance pF |
|---|---|---|
| OUT | 0.01111 / 0.01122 | 0.03679 |
| OE_N | 0.00879 / 0.00888 | 0.02490 |
| PAD | 0.6127 / 0.6003 | 1.1172 |

## Kit median

Own tables against the kit's timing group of the same mode, at the kit's grid points (the gate
of `make kit-median`, limit 25%, `duty_drift/kitmedian.py --own-arcs-only --judged`):

| arc | table | median % | max % | n |
|---|---|---|---|---|
| OUT -> PAD | cell_rise | 25.87 | 28.58 | 49 |
| OUT -> PAD | cell_fall | 27.45 | 29.99 | 49 |
| OUT -> PAD | rise_transition | 33.36 | 34.40 | 49 |
| OUT -> PAD | fall_transition | 13.58 | 22.74 | 49 |
| PAD -> IN | cell_rise | 7.98 | 32.26 | 84 |
| PAD -> IN | cell_fall | 12.63 | 32.00 | 84 |
| PAD -> IN | rise_transition | 34.32 | 68.71 | 84 |
| PAD -> IN | fall_transition | 31.77 | 62.03 | 84 |

Per arc class, pooled: OUT -> PAD delay 26.12%, transition 14.43%; PAD -> IN delay 10.58%,
transition 33.14%; both arcs, delay 14.77% and transition 23.28%. Every own value lies below
the kit's (the signed medians equal the medians with a minus sign): our pad is faster and its
pins carry about a third to a half of the kit's capacitance. The kit's OUT -> PAD index_2
starts at 1.12721 pF, the kit's PAD capacitance plus 0.01 pF, and our bench puts that load on
the pad besides the netlist's own; the kit's schematic netlist holds no layout parasitics,
and the kit's Liberty does not say what its tables were made from.

Outcome: each arc misses the gate in some table, and a missed table leaves its arc out whole,
so both arcs stand out of the written ref library on pending rows with these figures; the
gate judges each such row in the library before merge left it out and finds it due (its
arc misses), so `make kit-median` passes with no sky130 table in the library.

## Cost

OUT -> PAD's run above, without jemalloc: set-up about 3 s a session beside 81 s of transient
a point; ratio of all ngspice user seconds to transient seconds 1.003 (compass goal at most
1.2: met); it took 5.03 CPU-hours, over the plan's budget of 2 hours on 2 cores. PAD -> IN's
run above, with jemalloc, on 6 workers beside two ihp-sg13g2 characterisations on the
machine's 8 cores: 30 sessions, 200 points, 9568 s of user time and 47.9 s of transient a point,
ratio 0.998 (met).

Both arcs characterised again with jemalloc preloaded gave the committed fragments' tables,
and the capacitances of the pins that they measured, in every value (`reports/cost.md`):
OUT -> PAD's make target on two cores in 1 h 05 min of wall time, 7072 s of ngspice user time
and 31.6 s of transient a point (run r20261221T0103Z-4bdadf), within the budget; PAD -> IN on
4 workers in 4933 s of user time, 25.9 s a point (run r20261221T0020Z-4483c4). The fragments
in the tree are those of the runs above.

## Sign-off (`make signoff-full`, `signoff run signoff/sky130_pads.toml`)

Run of 2026-12-21, 12:21-12:24 UTC (signoff 1.6c, `make signoff-full` on the fragments of runs
r20261220T1410Z-06070d and r20261221T1139Z-75185b; its report.json names as inputs the merged
library, sha256 eb9c0d6d..., and the netlist build/netlists/ref, sha256 eb814be8...). Last
line:

    SIGNOFF OPEN sky130_pads (not signed off): 3 passed; open: logic; not applicable: reference, spec, rebuilt, goals, faults

- lock PASS; liberty PASS (7 of 7; OpenSTA reads the library; it notes the arcs that the
  library leaves out, both of them); arcs PASS (1 of 1, 191 s: with both arcs left out only
  the pin capacitances are compared, roughly; OE_N's is not simulated, as no allowed input
  sequence shows it).
- logic OPEN (1 of 2, 193 s): the disabled pad follows signoff's pull to 0.496 V and 0.330 V
  only in the 18 ns of a step, short of its 10% bound (row
  `sky130_pads:logic:sky130_fd_io__top_gpiov2/*/liberty/PAD`, `tool:`); its enabled pad and IN
  follow OUT and PAD. `step_ns = 20` in `signoff/sky130_pads.toml`: at signoff's default
  step of 1.8 ns the pad had not settled (its delay is 2.3 ns at its least load).
- reference N/A (the kit ships no cell at tt, 1.8 V, 25 C); the kit-median gate of
  `make kit-median` stands in, in CI.
- Not run in CI (design review R8): the run took 3 min 43 s of wall time here with no arc
  in the library; with arcs it simulates each table's grid point and midpoint on the gpiov2
  (one transient 26-32 s of ngspice with jemalloc, `reports/cost.md`). CI runs the kit-median gate on the
  committed fragments.

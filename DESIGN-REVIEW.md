# DESIGN-REVIEW: the project's review table

One row per finding of the plan's design review (*duty-drift: design review of the
architecture*, its table R1-R14), naming the test or run that shows its fix holds, or "not
built yet" with the pending row that keeps it open. The cases of the second review of the
plan stand in `doc/design_review.rst`.

| id | finding | status | shown by |
|---|---|---|---|
| R1 | pad pin enumerated as a free input | built for the four ihp-sg13g2 pads and, for duty, for sky130_fd_io__top_gpiov2 (PAD follows OUT while OE_N = 0, is held while OE_N = 1; IN and IN_H follow PAD): each pad file states every pin's role (`direction`, `three_state`, `follows`, the board's `active` level). `duty.legal_patterns` enumerates the inputs; a three-state pad follows c2p while c2p_en = 1 (released in the `.op`) and is held by the board through 50 ohm at each level, with its own probability, while c2p_en = 0; p2c follows pad. Every following pin must settle within 10% of its rail in each pattern's `.op`, else an error. `Pattern.when` and `duty.legal_expression` derive from the same list. signoff's `legal` cannot name the inout pad of sg13g2_IOPadInOut30mA (signoff/pending row `duty-drift:signoff:inout_pad`) | `tests/test_patterns.py` (hand counts of the six legal patterns and their probabilities on sg13g2_IOPadTriOut16mA and sg13g2_IOPadInOut30mA, the `when` strings in full, no enabled pattern with pad != c2p, `legal_expression` over all eight combinations, probabilities unequal in both orders); `tests/test_oplog.py` (the follow check just inside and just past 10%, the deck holding pad in the four disabled patterns and releasing it in the two enabled ones); `tests/test_duty.py` (hand count of ps on sg13g2_IOPadOut4mA); `tests/test_patterns.py::test_gpiov2_oe_n_active_low` (the gpiov2's six legal patterns); `tests/test_duty_tables.py::test_gpiov2_pull_up_fingers_by_hand` (the pull-up fingers on PAD stressed only while enabled with OUT = 1: ps 0.24) |
| R2 | one shift source inside a shared subckt | built: the closure is flattened with hierarchical names, one `vdvth_<instance>` source a PMOS instance, and every PMOS instance gets its own duty and shift (the duty tables `reports/duty/<kit>/<cell>.csv`, a row an instance) | `tests/test_netlist.py::test_out4ma_has_a_shift_source_per_pmos_instance` (12 sources, unequal values on the two instances of the level shifter); `tests/test_duty_tables.py::test_tri16_level_shifter_output_inverters_by_hand` (sg13g2_IOPadTriOut16mA: the two instances of sg13g2_LevelUp's `xp_lvld_n_inv` get ps 0.76 and 0.56 from one run, counted by hand from the kit's GateDecode; the review's 0.24 for ngate reads its input as c2p AND c2p_en, where the netlist has NOR(c2p, NOT c2p_en)) |
| R3 | rail-to-rail rule cannot classify analog-biased PMOS | built: stress decided from each pattern's `.op` Vgs against the device's own `vth` there; eta at the `.op` Vgs. The switch-level logic of the control network (`duty_drift/switchlevel.py`) gives every net's level per legal pattern, and on every PMOS whose gate is a digital net the gate's level and the stress decision must agree with the `.op`, else an error naming device and pattern; PMOS whose gate is not digital (analog bias, fights, floating nets) age by their `.op` bias and are counted in each duty table's header | `tests/test_switchlevel.py` (inverter, NAND stack, level shifter at both levels, a 3.3 V PMOS on under a 1.2 V high, fights, degraded and floating nets, the pass limit just past and at its count, the cross-check's gate bound just inside and past 10% on both sides, the stress decision disagreeing in both senses, every PMOS gate digital on the four ihp-sg13g2 pads); `tests/test_duty_tables.py` (every PMOS-pattern pair of sg13g2_IOPadTriOut16mA compared) |
| R4 | one late derate against a two-sided gate | not built yet | row `duty-drift:sdc` |
| R5 | signoff cannot catch the planted faults | not built yet | row `duty-drift:faults` |
| R6 | stress temperature had no effect | built: eta is stated at a reference temperature and carried by exp(-Ea/kT) | `tests/test_stress.py`: `test_arrhenius_ratio_at_one_device` (the ratio against Eq. (5) at 400 K and 358 K) and `test_arrhenius_hand_ratio_350k_400k_named_device` (dVth of sg13g2_IOPadOut4mA's `xgatelu.xpgate_levelup.xp_lvld` at 350 K and 400 K against a hand ratio, 0.1312317, written in as a literal) |
| R7 | a convergence cure that signoff cannot see | built: both adaptations live in the generated netlist that signoff includes (`netlist = "build/netlists/{corner}/{cell}.sp"`); the decks drive with signoff's straight ramp from an ideal source, and the enable decks start the pad at the other rail with a released pull as signoff does | the signoff run in `reports/first-cells.md`, section Sign-off (arcs pass on these netlists for all four pads; logic passes for the first two, and on the three-state pads stands open on rows `sg13g2_pads:logic:*` whose reasons start with 'tool:') |
| R8 | sky130 signoff cannot run in CI | not built yet | row `duty-drift:signoff:sky130_pads` |
| R9 | main job cannot finish in one session | built for ihp-sg13g2: one make target a (kit, pad, corner), each ending in a committed fragment under `liberty/` with its run id; CI merges the committed fragments and does not re-characterise | `Makefile` (`characterise`, `merge`); the committed fragments' first lines; `tests/test_cli.py` (`duty-drift merge` on the committed fragments, and `duty-drift characterise` on the kit's first grid point of c2p -> pad at eol, whose four values match the committed fragment's there within 0.1%) |
| R10 | `alterparam` needs `reset` | partly built: one session a (pad, arc, corner) alters the input ramp and the load between transients with no `reset`. Shift sweeps with `alter @v...[dc]` come with the surrogate | `decks/delay_slew.sp`, `decks/delay_slew_point.sp`; row `duty-drift:surrogate` |
| R11 | issue 1 rests on an unsolved convergence failure | built: `antenna_tt0` and `rppd_bulk` rows of `netlist.ADAPTATIONS`; every deck of the first two cells converged at 25 C and 400 K, so no probe deck was needed; the three-state pads needed the board's hold of a disabled pad through 50 ohm and the acceptance of operating points that ngspice solves by gmin stepping (six probe decks, `reports/convergence.md`). The adaptation test's 1e-6 bound holds for DC current of both diodes and for dpantenna's capacitance, not for dantenna's reverse-bias capacitance (a listed miss, row `duty-drift:adaptations:antenna_tt0`) | `tests/test_adaptations.py` (`test_antenna_tt0_dc_current_unchanged`, `test_antenna_tt0_reverse_capacitance_unchanged_*`, `test_rppd_bulk_tie_changes_delay_under_1pct`, `test_rppd_bulk_untied_fails_at_400k`) |
| R12 | 1e5 s point faster than fresh | not built yet | row `duty-drift:corners:t1e5` |
| R13 | sky130 OE_N is active low | built: every input pin states its active level in its pad file, and probabilities are by pin name; a pin without one is refused. sky130_fd_io__top_gpiov2's OE_N is `active = "low"`: the age point's OE_N = 0.8 is the probability of OE_N = 0, the driver enabled. Each duty table's header prints each driven pin's probability of being active | `tests/test_kit.py::test_input_pin_without_active_level_is_refused`; `tests/test_patterns.py::test_gpiov2_oe_n_active_low` (the enabled patterns of the gpiov2 sum to 0.8, the disabled to 0.2, and the swap that fault 2 plants gives the other sums) |
| R14 | aged header would copy the kit's 25 C | built: `nom_temperature`, `nom_voltage` and `operating_conditions` are the characterisation's own | `tests/test_liberty.py` (the eol header says 126.85, not 25) |

# DESIGN-REVIEW: the project's review table

One row per finding of the plan's design review (*duty-drift: design review of the
architecture*, its table R1-R14), naming the test or run that shows its fix holds, or "not
built yet" with the pending row that keeps it open. The cases of the second review of the
plan stand in `doc/design_review.rst`.

| id | finding | status | shown by |
|---|---|---|---|
| R1 | pad pin enumerated as a free input | built for the first two pads: an output pad pin gets no source in the `.op` and follows its driver; only input pins are enumerated (`duty.legal_patterns`). Enable pins, the disabled pad held at each rail, `when` and signoff's `legal` come with the three-state pads | `tests/test_duty.py` (hand count of ps on sg13g2_IOPadOut4mA at c2p = 0.3, pattern probabilities sum to 1); rows `duty-drift:cells:sg13g2_IOPadTriOut16mA`, `duty-drift:cells:sg13g2_IOPadInOut30mA` |
| R2 | one shift source inside a shared subckt | built: the closure is flattened with hierarchical names, one `vdvth_<instance>` source a PMOS instance | `tests/test_netlist.py::test_out4ma_has_a_shift_source_per_pmos_instance` (12 sources, unequal values on the two instances of the level shifter) |
| R3 | rail-to-rail rule cannot classify analog-biased PMOS | built: stress decided from each pattern's `.op` Vgs against the device's own `vth` there; eta at the `.op` Vgs. The switch-level cross-check is not built yet | `tests/test_duty.py`; row `duty-drift:duty:switch_level` |
| R4 | one late derate against a two-sided gate | not built yet | row `duty-drift:sdc` |
| R5 | signoff cannot catch the planted faults | not built yet | row `duty-drift:faults` |
| R6 | stress temperature had no effect | built: eta is stated at a reference temperature and carried by exp(-Ea/kT) | `tests/test_stress.py`: `test_arrhenius_ratio_at_one_device` (the ratio against Eq. (5) at 400 K and 358 K) and `test_arrhenius_hand_ratio_350k_400k_named_device` (dVth of sg13g2_IOPadOut4mA's `xgatelu.xpgate_levelup.xp_lvld` at 350 K and 400 K against a hand ratio, 0.1312317, written in as a literal) |
| R7 | a convergence cure that signoff cannot see | built: both adaptations live in the generated netlist that signoff includes (`netlist = "build/netlists/{corner}/{cell}.sp"`); the decks drive with signoff's straight ramp from an ideal source | the signoff run in `reports/first-cells.md`, section Sign-off (logic and arcs pass on these netlists) |
| R8 | sky130 signoff cannot run in CI | not built yet | row `duty-drift:signoff:sky130_pads` |
| R9 | main job cannot finish in one session | built for ihp-sg13g2: one make target a (kit, pad, corner), each ending in a committed fragment under `liberty/` with its run id; CI merges the committed fragments and does not re-characterise | `Makefile` (`characterise`, `merge`); the committed fragments' first lines; `tests/test_cli.py` (`duty-drift merge` on the committed fragments, and `duty-drift characterise` on the kit's first grid point of c2p -> pad at eol, whose four values match the committed fragment's there within 0.1%) |
| R10 | `alterparam` needs `reset` | partly built: one session a (pad, arc, corner) alters the input ramp and the load between transients with no `reset`. Shift sweeps with `alter @v...[dc]` come with the surrogate | `decks/delay_slew.sp`, `decks/delay_slew_point.sp`; row `duty-drift:surrogate` |
| R11 | issue 1 rests on an unsolved convergence failure | built: `antenna_tt0` and `rppd_bulk` rows of `netlist.ADAPTATIONS`; every deck of both cells converged at 25 C and 400 K, so no probe deck was needed (`reports/convergence.md`). The adaptation test's 1e-6 bound holds for DC current of both diodes and for dpantenna's capacitance, not for dantenna's reverse-bias capacitance (a listed miss, row `duty-drift:adaptations:antenna_tt0`) | `tests/test_adaptations.py` (`test_antenna_tt0_dc_current_unchanged`, `test_antenna_tt0_reverse_capacitance_unchanged_*`, `test_rppd_bulk_tie_changes_delay_under_1pct`, `test_rppd_bulk_untied_fails_at_400k`) |
| R12 | 1e5 s point faster than fresh | not built yet | row `duty-drift:corners:t1e5` |
| R13 | sky130 OE_N is active low | built: every input pin states its active level in its pad file, and probabilities are by pin name; a pin without one is refused | `tests/test_kit.py::test_input_pin_without_active_level_is_refused` |
| R14 | aged header would copy the kit's 25 C | built: `nom_temperature`, `nom_voltage` and `operating_conditions` are the characterisation's own | `tests/test_liberty.py` (the eol header says 126.85, not 25) |

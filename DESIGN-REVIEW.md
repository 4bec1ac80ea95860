# DESIGN-REVIEW: the project's review table

One row per finding of the plan's design review (*duty-drift: design review of the
architecture*, its table R1-R14, and its section *Review of the leakage and disable-arc plan*,
L1-L5), naming the test or run that shows its fix holds, or "not built yet" with the pending
row that keeps it open. The cases of the second review of the plan stand in
`doc/design_review.rst`; the repairs of the later reviews of main, and the faults found in
committed files, stand in the tables after it.

| id | finding | status | shown by |
|---|---|---|---|
| R1 | pad pin enumerated as a free input | built for the four ihp-sg13g2 pads and, for duty, for sky130_fd_io__top_gpiov2 (PAD follows OUT while OE_N = 0, is held while OE_N = 1; IN and IN_H follow PAD): each pad file states every pin's role (`direction`, `three_state`, `follows`, the board's `active` level). `duty.legal_patterns` enumerates the inputs; a three-state pad follows c2p while c2p_en = 1 (released in the `.op`) and is held by the board through 50 ohm at each level, with its own probability, while c2p_en = 0; p2c follows pad. Every following pin must settle within 10% of its rail in each pattern's `.op`, else an error. `Pattern.when` and `duty.legal_expression` derive from the same list. signoff's `legal` cannot name the inout pad of sg13g2_IOPadInOut30mA (signoff/pending row `duty-drift:signoff:inout_pad`) | `tests/test_patterns.py` (hand counts of the six legal patterns and their probabilities on sg13g2_IOPadTriOut16mA and sg13g2_IOPadInOut30mA, the `when` strings in full, no enabled pattern with pad != c2p, `legal_expression` over all eight combinations, probabilities unequal in both orders); `tests/test_oplog.py` (the follow check just inside and just past 10%, the deck holding pad in the four disabled patterns and releasing it in the two enabled ones); `tests/test_duty.py` (hand count of ps on sg13g2_IOPadOut4mA); `tests/test_patterns.py::test_gpiov2_oe_n_active_low` (the gpiov2's six legal patterns); `tests/test_duty_tables.py::test_gpiov2_pull_up_fingers_by_hand` (the pull-up fingers on PAD stressed only while enabled with OUT = 1: ps 0.24) |
| R2 | one shift source inside a shared subckt | built: the closure is flattened with hierarchical names, one `vdvth_<instance>` source a PMOS instance, and every PMOS instance gets its own duty and shift (the duty tables `reports/duty/<kit>/<cell>.csv`, a row an instance) | `tests/test_netlist.py::test_out4ma_has_a_shift_source_per_pmos_instance` (12 sources, unequal values on the two instances of the level shifter); `tests/test_duty_tables.py::test_tri16_level_shifter_output_inverters_by_hand` (sg13g2_IOPadTriOut16mA: the two instances of sg13g2_LevelUp's `xp_lvld_n_inv` get ps 0.76 and 0.56 from one run, counted by hand from the kit's GateDecode; the review's 0.24 for ngate reads its input as c2p AND c2p_en, where the netlist has NOR(c2p, NOT c2p_en)); `tests/test_shift_injection.py` (one PMOS of each kit, injected by the project's own `netlist.render`: with +50 mV its drain current equals the fresh device's at \|Vgs\| - 50 mV within 1e-6 on and near threshold, the swapped sign differs; an inverter's PMOS-pulled rise slows by 9.2% (ihp-sg13g2) and 2.9% (sky130) while its fall moves by less than 0.1%; one source per PMOS and none on an NMOS) |
| R3 | rail-to-rail rule cannot classify analog-biased PMOS | built: stress decided from each pattern's `.op` Vgs against the device's own `vth` there; eta at the `.op` Vgs. The switch-level logic of the control network (`duty_drift/switchlevel.py`) gives every net's level per legal pattern, and on every PMOS whose gate is a digital net the gate's level and the stress decision must agree with the `.op`, else an error naming device and pattern; PMOS whose gate is not digital (analog bias, fights, floating nets) age by their `.op` bias and are counted in each duty table's header | `tests/test_switchlevel.py` (inverter, NAND stack, level shifter at both levels, a 3.3 V PMOS on under a 1.2 V high, fights, degraded and floating nets, the pass limit just past and at its count, the cross-check's gate bound just inside and past 10% on both sides, the stress decision disagreeing in both senses, every PMOS gate digital on the four ihp-sg13g2 pads); `tests/test_duty_tables.py` (every PMOS-pattern pair of sg13g2_IOPadTriOut16mA compared) |
| R4 | one late derate against a two-sided gate | not built yet | row `duty-drift:sdc` |
| R5 | signoff cannot catch the planted faults | not built yet | row `duty-drift:faults` |
| R6 | stress temperature had no effect | built: eta is stated at a reference temperature and carried by exp(-Ea/kT) | `tests/test_stress.py`: `test_arrhenius_ratio_at_one_device` (the ratio against Eq. (5) at 400 K and 358 K) and `test_arrhenius_hand_ratio_350k_400k_named_device` (dVth of sg13g2_IOPadOut4mA's `xgatelu.xpgate_levelup.xp_lvld` at 350 K and 400 K against a hand ratio, 0.1312317, written in as a literal) |
| R7 | a convergence cure that signoff cannot see | built: both adaptations live in the generated netlist that signoff includes (`netlist = "build/netlists/{corner}/{cell}.sp"`); the decks drive with signoff's straight ramp from an ideal source, and the enable decks start the pad at the other rail with a released pull as signoff does | the signoff run in `reports/first-cells.md`, section Sign-off (arcs pass on these netlists for all four pads; logic passes for the first two, and on the three-state pads stands open on rows `sg13g2_pads:logic:*` whose reasons start with 'tool:') |
| R8 | sky130 signoff cannot run in CI | partly built: `signoff/sky130_pads.toml` (the gpiov2's static control pins, supplies and open ports as `bias`, the kit file's simulator line as `[spice]`) run by `make signoff-full` in the session, not in CI; its last line and figures stand in `reports/sky130-gpiov2.md`, section Sign-off. The row stays open until a full SIGNOFF PASS is recorded with the hashes of what it judged | `reports/sky130-gpiov2.md` (Sign-off); rows `duty-drift:signoff:sky130_pads`, `sky130_pads:logic:sky130_fd_io__top_gpiov2/*/liberty/PAD` |
| R9 | main job cannot finish in one session | built: one make target a (kit, pad, corner) for ihp-sg13g2 and a (kit, pad, arc, corner) for sky130's gpiov2 (`liberty/sky130/ref/<cell>/<arc>.lib`, `duty-drift characterise --arc`), each ending in a committed fragment with its run id, run side by side on JOBS jobs (default `nproc`, L4); within an arc's pass the points are shared by SKY_WORKERS ngspice sessions (a count); `duty-drift merge` joins a cell's arc fragments (`liberty.combine_parts`); CI merges the committed fragments and does not re-characterise. The gpiov2 targets' measured CPU stands in `reports/cost.md`; OUT -> PAD's target, the larger, took 1 h 05 min on two cores with jemalloc (run r20261221T0103Z-4bdadf), within 2 hours | `Makefile` (`characterise`, `merge`); the committed fragments' first lines; `tests/test_cli.py` (`duty-drift merge` on the committed fragments, and `duty-drift characterise` on the kit's first grid point of c2p -> pad at eol, whose four values match the committed fragment's there within 0.1%); `tests/test_liberty_parts.py` (two arc fragments combine into the cell a whole fragment of both arcs gives; a pin whose capacitance differs between parts, other age points, other cells fail; the merge CLI on a part folder); `tests/test_sessions.py::test_a_pass_shared_by_two_workers_gives_the_same_tables`, `::test_the_targets_of_one_cell_and_corner_share_no_run_folder` |
| R10 | `alterparam` needs `reset` | built for the sessions: one session a (pad, arc, corner) alters the input ramp and the load between transients, and, given shift vectors, the PMOS shift sources (`alter @v.xdut.vdvth_<instance>[dc]`), with no `reset` (`characterise.sweep(..., shift_vectors=...)`). The nested sampling plan (ihp-sg13g2's four pads): `surrogate.draw_train` (a scrambled Sobol draw of shift vectors over the PMOS groups), `surrogate.draw_lifetimes` (vectors on the line of the age point's lifetimes) and `surrogate.draw_heldout` (another seed), each vector one ngspice session (`duty-drift sample`, `sampling.sample`: `characterise.sweep(..., shift_vectors=[v])` on the end-of-life netlist) over its own block of a 2-D Sobol draw of (slew, load); counts and seeds in `kits/ihp-sg13g2.toml`, `[surrogate]`; the samples in `surrogate/ihp-sg13g2/<cell>.json` | `tests/test_sessions.py::test_alter_of_the_shift_sources_changes_the_delay_in_one_session` (sg13g2_IOPadOut4mA, one session: every shift at 0, the eol shifts, 0 again; the PMOS-pulled rise slows by more than 1%, equals a session on the eol netlist's own values within 0.1%, and 0 again gives back the first values; the deck has no reset and loads the netlist once); `tests/test_shift_injection.py` (one PMOS of each kit, a source of +50 mV gives the fresh current at \|Vgs\| - 50 mV within 1e-6, the sign swapped fails; a PMOS-pulled edge slows); `tests/test_surrogate.py` (the plan's limits: `test_plan_of_refuses`, `test_plan_of_seeds_differing_by_3_pass_in_both_orders`; the draws: `test_draws_are_deterministic`, `test_draws_differ_with_the_seed`, `test_draw_train_points_are_grid_nodes`, `test_draw_heldout_points_lie_between_grid_ends_and_off_nodes`, `test_draw_lifetimes_puts_every_group_at_one_scale_on_grid_nodes`); the sample runs named in the surrogate's report (`reports/surrogate-ihp-sg13g2.md`, section Runs); on sky130 not built (row `duty-drift:surrogate:sky130`) |
| R11 | issue 1 rests on an unsolved convergence failure | built: `antenna_tt0` and `rppd_bulk` rows of `netlist.ADAPTATIONS`; every deck of the first two cells converged at 25 C and 400 K, so no probe deck was needed; the three-state pads needed the board's hold of a disabled pad through 50 ohm and the acceptance of operating points that ngspice solves by gmin stepping (six probe decks, `reports/convergence.md`). The adaptation test's 1e-6 bound holds for DC current of both diodes and for dpantenna's capacitance, not for dantenna's reverse-bias capacitance (a listed miss, row `duty-drift:adaptations:antenna_tt0`) | `tests/test_adaptations.py` (`test_antenna_tt0_dc_current_unchanged`, `test_antenna_tt0_reverse_capacitance_unchanged_*`, `test_rppd_bulk_tie_changes_delay_under_1pct`, `test_rppd_bulk_untied_fails_at_400k`) |
| R12 | 1e5 s point faster than fresh | built: the fit adds the residual regressor's rise from no shift, g(S) - g(0), with g (`HistGradientBoostingRegressor`, fixed random_state) fitted on the residual and held non-decreasing in the shift's size S (`monotonic_cst`), so the residual part vanishes at no shift and is at least 0; for a PMOS-driven table the linear part's least squares is held so that its change on the lifetimes' line is at least 0 at every node of the fresh grid. On that line such a table therefore never falls below fresh, nor from t1e5 to eol. The residual's features are slew, load, S and the shift's mix (held non-decreasing in every group's shift instead, it missed a leave-one-vector-out cross-validation of the training rows of sg13g2_IOPadIn's samples run r20261220T1707Z-fec533 by 3.95 times the bound; the module text of `duty_drift/surrogate.py`). The t1e5 and eol fragments take their tables from the fit | `tests/test_surrogate.py` (`test_predict_at_one_point_is_the_form_by_hand`, the floor cases `test_fit_pmos_driven_holds_the_linear_change_on_the_line_at_or_above_0` and `test_fit_pmos_driven_predicts_non_decreasing_from_fresh_on_the_line`, a prediction at no shift equal to the fresh table); `tests/test_surrogate_committed.py::test_pmos_driven_tables_not_faster_with_age` (every PMOS-driven table of every pad at t1e5 and eol not below fresh at 400 K, and eol not below t1e5, at every grid node; no case listed as a miss); `test_t1e5_rise_transition_by_hand_at_one_node` and `test_t1e5_nodes_against_direct_runs` (issue-21 table below, item 3); `test_residual_mix_is_one_point_on_the_lifetimes_line` and `test_aged_tables_do_not_move_with_one_ulp_of_a_scale`; the held-out gate (`make heldout`, in CI) |
| R13 | sky130 OE_N is active low | built: every input pin states its active level in its pad file, and probabilities are by pin name; a pin without one is refused. sky130_fd_io__top_gpiov2's OE_N is `active = "low"`: the age point's OE_N = 0.8 is the probability of OE_N = 0, the driver enabled. Each duty table's header prints each driven pin's probability of being active | `tests/test_kit.py::test_input_pin_without_active_level_is_refused`; `tests/test_patterns.py::test_gpiov2_oe_n_active_low` (the enabled patterns of the gpiov2 sum to 0.8, the disabled to 0.2, and the swap that fault 2 plants gives the other sums) |
| R14 | aged header would copy the kit's 25 C | built: `nom_temperature`, `nom_voltage` and `operating_conditions` are the characterisation's own | `tests/test_liberty.py` (the eol header says 126.85, not 25) |

## Review of the leakage and disable-arc plan

| id | finding | status | shown by |
|---|---|---|---|
| L1 | the leakage `when` from `Pattern.when` names followers | not built yet (leakage is issue 15) | row `duty-drift:leakage` |
| L2 | ngspice's default gmin is as large as the leakage measured | not built yet (issue 15) | row `duty-drift:leakage` |
| L3 | two booking rules for signal-source power | not built yet (issue 15) | row `duty-drift:leakage` |
| L4 | targets side by side collide on shared paths | built: run folders `build/run/<kit>/<cell>/<corner>/<target>/<deck>` and fresh netlists `build/netlists/_fresh/<corner>/<target>/<cell>.sp`, one a corner and make target (`netlist`, `characterise`, `duty`); every output file written under a temporary name in its folder and renamed (`duty_drift/atomic.py`); `make` runs on JOBS jobs (default `nproc`) | `tests/test_make_jobs.py::test_netlist_and_duty_table_of_one_cell_run_side_by_side` (the Makefile with `JOBS=2` builds sg13g2_IOPadOut4mA's eol netlist and duty table at once, with a stand-in for the operating points that waits until both jobs are inside, then finds both outputs whole, the folders and netlists distinct and no temporary file left); `tests/test_make_jobs.py::test_run_folders_and_fresh_netlists_differ_by_target_and_corner`; `tests/test_atomic.py` (a write stopped at fsync, at the rename, by an interrupt or by text that cannot be encoded leaves the old file whole and nothing beside it); for the targets of one arc each (sky130), run folders and fresh netlists one folder deeper, named by the arc: `tests/test_sessions.py::test_the_targets_of_one_cell_and_corner_share_no_run_folder` |
| L5 | a release measured on the pad pin's current waits for the pad's own capacitance | built: the driver's current is the pad pin's current (a 0 V source in series) plus C_pad dv/dt, C_pad the pad's own capacitance with the driver off from the same characterisation; `measure.release` refuses a pad capacitance that takes more than half of the pull's current at a point's load (C_pad / (C_pad + C_load), every point, the least index load among them) | `tests/test_measure.py` (`test_release_subtracts_the_pad_capacitance_once`: without the subtraction and with it doubled the hand values move by 67 ps each way; `test_release_pad_capacitance_share_just_inside_and_just_past`); `tests/test_three_state.py::test_release_moves_little_with_load_where_the_voltage_criterion_moves` (sg13g2_IOPadTriOut16mA at ref, slew 0.17 ns: the release moves by less than 2% from 1 pF to 10 pF, the voltage criterion by more than 0.5 ns) |

## Review repairs of issue 16 (review of main at a53f344)

| item | finding | status | shown by |
|---|---|---|---|
| 1 | disable arcs measured by the pull's R C | built: three_state_disable is the driver's release, the delay from the enable's input threshold to the driver's current at 10% of its value before the edge, the transition that current's fall between the slew thresholds (decks/three_state.sp states both and why); the voltage criterion stays as the report's second figure; the kit-median gate judges every disable table; an aged corner keeps a disable arc only where ref keeps it (`pending.kept_against_ref`, checked by `duty-drift merge`) | `tests/test_three_state.py` (the release delay and transition of sg13g2_IOPadTriOut16mA at slew 0.17 ns, 3 pF, ref against `tests/cases/three_state/disable_tri16.sp`, a second deck with plain resistors and C_pad dv/dt formed by ngspice from a copy of the pad's voltage, ngspice meas: 1106.791 / 1106.785 ps and 1644.052 / 1643.998 ps; the load test of L5; a pull on the wrong side refused on the real waveform); `tests/test_measure.py` (the release by hand, the current just short of and just past the share, a rise past the share after the release, the least driver current just inside and past, both levels); `tests/test_pending.py::test_kept_against_ref_*`, `test_merge_refuses_an_eol_disable_arc_that_ref_leaves_out`; the report's table of the two definitions |
| 2 | the main job on one core, with no progress shown | built: `make` runs on JOBS jobs (default `nproc`), each job one ngspice thread; characterise prints, per arc and refinement pass, the points done of the pass's total and the ngspice CPU of the arc's finished passes (tqdm on a terminal, plain lines otherwise) | `tests/test_progress.py` (a stand-in ngspice that waits after each point until the test has read the line, so lines held back fail; the markers out of order refused; `test_a_pass_on_ngspice_shows_each_point_while_it_runs` on the kit); L4's tests |
| 3 | the max step set by hand, at a two-thousandth of the stop time | built: the step study (`duty_drift/stepstudy.py`): every arc of every ihp-sg13g2 pad at ref on the kit's grid, at N = 500 and 2000 steps a stop time, and sg13g2_IOPadInOut30mA's also at 125 and 8000; per arc class the least N whose pair (N, 4 N) keeps every delay and transition within a tenth of signoff's bound and every table's kit median within 0.1 point of N = 2000 (the count before), on every arc of the class: core_to_pad 500, three_state_enable 500, three_state_disable 500 (125 moved sg13g2_IOPadOut4mA's fall_transition median by 0.31 point in a first remake, run r20261220T1041Z-c32e98, which is why the study covers every pad); pad_to_core meets no count (its pair 2000/8000 is 1.186 of the bound; 500 moves a median by 0.29 point) and keeps 2000, row `duty-drift:steps:pad_to_core`. The chosen counts take 46% less ngspice time on these grids (runs r20261220T1017Z-b1e7c7, r20261220T1055Z-8500af, r20261220T1055Z-533307, r20261220T1055Z-5eaa3a; the step study's report); the remade fragments' kit medians beside the earlier ones in the report of the ihp-sg13g2 pads, section Kit median | `tests/test_stepstudy.py` (the rules just inside and past each bound, the worst in both orders and over pads, a count judged only where every arc ran it, garbled and missing runs, the kit's counts equal to the committed study's, every unmet class on the pending list; at one grid point of each deck template the kit's count against four times finer, within the share) |
| 4 | `spice.run` took a limit in seconds | built: `timeout_s` removed, with its test doubles' copies and the test-side `timeout=` of two subprocess calls | `tests/test_cache.py::test_spice_run_takes_no_limit_in_seconds` |
| 5 | a fault draw's survivor: the 1mV voltage unit untested | built: a header case per entry of the three unit maps, with hand values, read through `header.read_header` | `tests/test_header.py::test_time_unit_in_seconds`, `test_capacitive_load_unit_in_farads`, `test_voltage_unit_in_volts` (each entry doubled on a copy of the tree fails its case; the survivor 1e-3 -> 2e-3 fails `test_voltage_unit_in_volts[1mV]`), `test_unit_without_factor_is_refused` |

## Review repairs of issue 21 (review of main at c3cbb5f)

| item | finding | status | shown by |
|---|---|---|---|
| 1 | the surrogate misses near a delay's zero crossing: a review draw put sg13g2_IOPadIn pad -> p2c cell_rise at group scales 1.1147, 0.5083, 1.30355 ns, 0.193646 pF at 4.150 ps by ngspice against the fit's 1.230 ps (1.46 times the bound) | built: the linear part gains three terms a group in nanoseconds (per ns of slew, per pF of load and alone) beside the NBTI paper's share of d0, because there the shift stays about 16 ps while d0 changes sign. The regression draw `zero_crossing` (the review's vector on 3 slews x 4 loads around the miss, run r20261220T2235Z-71dd79): 6 of its 48 points past the bound with the former form (worst 1.690, 1.30355 ns, 0.204 pF: 12.236 ps against 8.856 ps), none now (worst 0.180). The regression draw `review_draws` (sixteen draws of the gate's kind, seeds 20263000 to 20263150, 7152 points on the four pads, the regression runs of item 2; one session left out, row `duty-drift:surrogate:convergence:sg13g2_IOPadTriOut16mA`): 4 past the bound with the former form (sg13g2_IOPadIn 1.332, sg13g2_IOPadInOut30mA up to 2.879), none now (worst 0.416). The gate is a new draw, seed 20261250 (samples runs r20261220T2233Z-4fc005, r20261220T2233Z-fac645, r20261220T2234Z-9a5e9c, r20261220T2241Z-4c4fab), judged once with the present form: 0 of 448 points past the bound, worst 0.402. The fit's eol against the direct eol fragments of commit ab9a45e: worst 0.281 of the bound (0.709 in the surrogate's report at c3cbb5f). No pending row is needed | `tests/test_surrogate_committed.py::test_regression_draw_within_the_bound` (`zero_crossing`, `review_draws` on each pad); `make heldout`; the surrogate's report (`reports/surrogate-ihp-sg13g2.md`, sections Fitted linear part, Held-out gate, Regression draws); `tests/test_surrogate.py::test_fit_recovers_each_term_of_a_linear_model` |
| 2 | the gate's retired draw of seed 20261230 is gone | built: a regression draw, `heldout_20261230`, rows in `surrogate/ihp-sg13g2/regression/<cell>.json` (`duty-drift sample --regression`, runs r20261220T2235Z-71dd79, r20261220T2236Z-055966, r20261220T2246Z-d61b4c, r20261220T2252Z-f07144), judged in CI with the gate's bound. With the former form it missed on sg13g2_IOPadInOut30mA pad -> p2c cell_rise by 1.005 of the bound (1.26148 ns, 0.109092 pF: -51.220 ps against -53.795 ps); with the present one no point misses (worst 0.215). The gate's former draw, seed 20261240, which was judged with each candidate form, is a regression draw too (`heldout_20261240`, worst 0.293). The kit file's comment says which draw is the gate and which are regression draws | `tests/test_surrogate_committed.py::test_regression_draw_within_the_bound[...-heldout_20261230]`, `::test_regression_file_holds_the_draws_of_the_kit_file`; `tests/test_surrogate.py` (regression_of, regression_vectors, the regression file, regression_errors) |
| 3 | the invariant at t1e5: two nodes of sg13g2_IOPadInOut30mA's pad -> p2c rise_transition 0.07 and 0.02 ps faster than fresh | built by the fit's form (R12 above): on the lifetimes' line the linear change of a PMOS-driven table is held at least 0 at every node and the residual adds only its rise from no shift. Direct runs of the two nodes at t1e5 (3.5 ns; 0.024 and 0.03 pF): at the kit's 2000 steps a stop time -0.060 and +0.058 ps against fresh, at 8000 steps +0.0002 and +0.079 ps, while 8000 steps move fresh itself by 0.59 and 0.65 ps. So neither node is faster than fresh at the simulation's resolution. The fit now writes 142.489 ps (fresh) and 150.809 ps there | `tests/test_surrogate_committed.py::test_pmos_driven_tables_not_faster_with_age[sg13g2_IOPadInOut30mA-fresh-t1e5]` (its strict xfail removed), `::test_t1e5_rise_transition_by_hand_at_one_node` (the written value term by term), `::test_t1e5_nodes_against_direct_runs` (ngspice, both step counts) |
| 4 | the corner netlist's header carries the run id, so one circuit hashes to several cache keys | built: no run id or time stamp goes into a deck or a file a deck names; the corner netlist and the adaptation-effect netlists name their age point, and the run id stays in the record and the fragment | `tests/test_cache_run_ids.py` (the gpiov2 at eol under two run ids gives one key per pin capacitance and byte-equal netlists; one changed W or one changed shift misses; the adaptation effect's sessions keep their keys under another run) |
| 5 | no own check stands in for signoff's logic item on the gpiov2's disabled pad | built: the DC pull check covers the gpiov2 at ref in its drive mode on the netlist that signoff simulates, with the supplies and static pins at signoff's bias and a 56.8 kohm pull: a disabled PAD follows the pull, an enabled one follows OUT, IN and IN_H follow PAD, each within 1.92 mV of its rail. `make test` builds the sky130 ref netlist for it | `tests/test_pad_float.py::test_pad_follows_the_pull_when_disabled_and_its_input_when_enabled[sky130_fd_io__top_gpiov2-ref]`, `::test_gpiov2_pins_and_active_low_enable`, `::test_gpiov2_in_within_just_past_the_limit`, `::test_gpiov2_deck_holds_the_bias_of_signoff`; row `sky130_pads:logic:sky130_fd_io__top_gpiov2/*/liberty/PAD` names it |
| 6 | a fault draw's survivor: `adaptation_effect.py`'s length tolerance doubled to 2e-9 | built: cases just past and just inside each tolerance of the written form (w and l 1e-9 um, total width 1e-6 relative) | `tests/test_adaptation_effect.py::test_a_form_just_past_a_limit_is_refused`, `::test_a_form_just_inside_a_limit_is_kept` (the survivor, and each tolerance doubled or halved on a copy of the tree, fail them) |

## Review repairs: the cost of a gpiov2 transient

| item | finding | status | shown by |
|---|---|---|---|
| 1 | ngspice with the jemalloc allocator takes 0.51 to 0.71 of the time with bit-identical values | built: `spice.run` starts every ngspice of the project (characterisation, duty, sampling, pin capacitance) with `LD_PRELOAD` of libjemalloc.so.2 (`spice.allocator`); a missing library, or ld.so's word that it could not preload it, is an error that names it. `.ci/run` installs Debian's package libjemalloc2. `make signoff` and `make signoff-full` hand it to signoff, whose ngspice takes its environment: one `make signoff` with it and one without gave the same 171 arcs items, every ngspice figure equal | `tests/test_allocator.py` (the library found and refused, the stand-in ngspice given `LD_PRELOAD`, ld.so's line refused, one ihp-sg13g2 point equal byte for byte with and without it, the make targets' lines); the runs and time ratios of both kits in `reports/cost.md`, section Allocator: sky130 0.593 (run r20261221T0032Z-ee9e40, waveforms equal), ihp-sg13g2 0.958 (run r20261221T0004Z-74dc6c, whose fragment equals the committed one); both gpiov2 arcs characterised whole with it (OUT -> PAD runs r20261221T0029Z-b23fa1 and r20261221T0103Z-4bdadf, PAD -> IN run r20261221T0020Z-4483c4) gave the committed fragments in every value |
| 2 | sky130's step counts came from single probe points | built: `duty_drift.stepstudy run` takes `--arc`, `--slews` and `--loads` (a subset of the kit's grid), runs one session a slew row and records a session that ngspice stops as unsettled points; the gpiov2's study (run r20261221T0003Z-df5bef) on the slew and load extremes of both arcs and the neighbourhood of PAD -> IN's point at 1500 ns, 0.616004 pF. core_to_pad: 125 and 500 meet both rules, 500 costs less (346 s against 294 s in the study, 1.126 times as long at 125 when the study's decks of that run's OUT -> PAD row at 0.76 ns were timed whole in turn), so the study now chooses the cheapest count that meets them (the ihp-sg13g2 study's choices stand under this rule: each of its classes had one judged count that met both); 500 stays. pad_to_core: no count meets both rules, 1000 stays | `reports/step-study-sky130.md` and `.csv`, regenerated from the committed study records in `tests/test_stepstudy.py::test_sky130_report_regenerates_from_the_committed_studies`; `::test_sky130_counts_are_the_studys`; `::test_choose_takes_the_cheapest_count_that_meets_both_rules`; row `duty-drift:steps:sky130:pad_to_core` |
| 3 | the pending rows of the study and the budget | built: `duty-drift:steps:sky130` narrowed to `duty-drift:steps:sky130:pad_to_core`; `duty-drift:budget:sky130_fd_io__top_gpiov2/ref/OUT-PAD` removed: the arc's make target, run on two cores (`taskset -c 0,1 make JOBS=1 SKY_WORKERS=2 ...`, run r20261221T0103Z-4bdadf), took 1 h 05 min of wall time and 7072 s of ngspice user time, within the plan's 2 hours on 2 cores, and gave the committed fragment in every value; the KLU finding (its pivot order frozen on the shift sources' rows, where Sparse reorders them) written in `kits/sky130.toml` beside the solver note | `signoff/pending`; `kits/sky130.toml` |

## Review repairs: the main job deletes the committed samples, leaves its cores idle at the tail, and samples in silence

| item | finding | status | shown by |
|---|---|---|---|
| 1 | make deleted the committed sample files at the end of a run: it took them for intermediate files of the chain from a pad's fresh fragment to its aged ones | built: the Makefile declares `.NOTINTERMEDIATE:` with no prerequisites (no target is intermediate) and names the samples in a target of their own, `make samples`. The other chains name every file they make in a target list: netlists (`netlists`), duty tables (`duty`), the gpiov2's part fragments (`sky130`), the regression files (`regression`) and every fragment (`ihp-sg13g2`) | `tests/test_make_keeps.py::test_the_main_job_keeps_every_committed_file` (make on a copy of the tree whose sources are newer than every output, with `characterise samples regression netlists duty` and duty-drift's commands stood in by `tests/standin_make.py`: every committed file is there afterwards, and the files that changed are exactly those the stand-in wrote, among them all four sample files); `::test_a_makefile_that_deletes_the_samples_is_caught` (the planted patch `tests/cases/make/deletes_samples.patch` removes both lines: the four sample files are gone) |
| 2 | five jobs took 1.92 times CPU / jobs: sg13g2_IOPadInOut30mA's fresh fragment and then its samples ran on one and two workers while the other slots had nothing left to do | built: a target runs its first ngspice session on its own job slot and each further one side by side on a slot taken from make's jobserver while one is free (`duty_drift/jobslots.py`; GNU make 4.4's named pipe). An ihp-sg13g2 target cuts each refinement pass into WORKERS shares (default 8) and runs a pad's sample sessions up to WORKERS side by side; the gpiov2's targets run their SKY_WORKERS shares the same way, within make's slots where before they came on top. make starts the longest chains first (COST_ORDER). The same sixteen fragment targets and four sample targets with `make -j5`, an empty run cache, measured by `python -m duty_drift.mainjob`: 1447.6 s of wall time against 7047.5 s user and 106.9 s system, 1.012 times CPU / jobs (goal 1.1, met); all five slots ran an ngspice until 1418 s. Every fragment came out equal to the committed one and every sample file equal except for its run ids and timings; so did an earlier run of the same targets, timed by `/usr/bin/time` (1399.6 s of wall time, 6850.9 s user, 107.8 s system, 1.006; its twenty outputs' runs r20261221T0245Z-04a5f9 to r20261221T0308Z-d21272, sg13g2_IOPadInOut30mA's samples run r20261221T0302Z-59f8e7). The ngspice sessions' own user seconds in the run's records sum to 6859 s (3647 s in arcs, 3213 s in samples) of the 7047.5 s | `reports/cost.md`, section Main job (from the run's record `reports/main-job.toml`, with the run ids of all twenty outputs); `tests/test_jobslots.py` (two free slots give three sessions side by side and no more, more free slots than workers give the workers, none gives one at a time; every token back after a failure; results in the jobs' order; another kind of jobserver keeps to the own slot; a missing one is an error); `tests/test_mainjob.py` (the ngspice count under make from a process table, the samples' summary in both orders, a make run of two stand-in targets timed and sampled); `tests/test_cost.py` (the section's figures by hand, the goal just either side, garbled records, the committed section is the record's) |
| 3 | `duty-drift sample` printed nothing for 35 minutes | built: a line as each session ends, with the vectors and grid points done of the plan's totals and the ngspice CPU seconds of the sessions ended (`progress.SampleProgress`), and a line a point from each session while ngspice runs, as characterise's passes print | `tests/test_progress.py::test_a_sample_session_prints_its_points_as_they_end` (the stand-in ngspice waits after each point until the test has read its line), `::test_sample_progress_counts_vectors_points_and_cpu`, `::test_sample_progress_past_the_plan_is_an_error` (one vector and one point past the plan), `::test_sample_progress_of_an_empty_plan_is_refused`; `tests/test_sampling.py::test_sample_prints_a_line_as_each_session_ends` |

## Faults found in committed files

| item | finding | status | shown by |
|---|---|---|---|
| issue 38 | OpenSTA crashed reading the gpiov2's PAD -> IN fragment alone: PAD's function named OUT, undeclared in that part | built: a part declares every pad pin its logic names; the writer refuses a record lacking one | `tests/test_fragments_alone.py`, `tests/test_liberty_parts.py` |

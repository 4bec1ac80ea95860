"""The surrogate of the aged tables (duty_drift/surrogate.py): sampling plan, PMOS groups,
Sobol draws, OpenSTA lookup of the fresh table, the fit and its floor on the lifetimes' line,
the held-out gate, regression draws and regression files. Pure Python: no ngspice; the rows
are made from known models. The fresh fragment of the gate's
command line is tests/cases/surrogate/toy_pad_out.lib."""
import json
import math
from dataclasses import replace
from types import SimpleNamespace

import numpy as np
import pytest
from threadpoolctl import threadpool_limits

from duty_drift import header, surrogate
from duty_drift.surrogate import (
    FLOOR_SLACK_NS, HIST_EDGES_PCT, TABLES, TERMS, FreshTable, Group, LeftOut, PointError,
    RegressionDraw, Row, Samples, SurrogateError, bound_ns, draw_heldout, draw_lifetimes,
    draw_train, fit_cell, fit_table, fresh_tables, group_scales, groups_of, heldout_errors,
    histogram, linear_terms, load_samples, main, misses, plan_of, regression_errors, regression_of,
    regression_vectors, residual_features, samples_text, vector_shifts, worst)
from tests.casefile import case_path

PLAN = dict(shift_vectors=16, lifetime_vectors=4, points_per_vector=8, heldout_vectors=4,
            heldout_points=4, scale_max=1.25, seed=11, heldout_seed=14)
SUPPLIES = {"iovdd": 3.3, "vdd": 1.2}
INDEX_1 = [0.05, 0.2, 0.8]          # input_net_transition, ns
INDEX_2 = [1.0, 3.0, 9.0]           # total_output_net_capacitance, pF

FRAGMENT = case_path("surrogate/toy_pad_out.lib")
CELL = "toy_pad_out"
ARC = "c2p_pad"
ARCS = {ARC: {"related_pin": "c2p", "pin": "pad", "timing_type": "combinational",
              "timing_sense": "positive_unate"}}
FRESH_RUN = "rtoy-fresh-1"          # the run id in the fragment's first line
# alpha_g of each table, two groups
ALPHA = {"cell_rise": (0.8, 0.1), "rise_transition": (0.5, 0.05),
         "cell_fall": (0.3, 0.6), "fall_transition": (0.2, 0.4)}


@pytest.fixture(autouse=True)
def one_openmp_thread():
    """The residual regressor on one OpenMP thread: with the default threads one fit of 100
    rows takes some 40 s on this machine, 0.1 s on one."""
    with threadpool_limits(limits=1, user_api="openmp"):
        yield


def plan_raw(**change):
    return {**PLAN, **change}


# ---------------------------------------------------------------- plan_of


def test_plan_of_valid_table():
    plan = plan_of(plan_raw(), "kit")
    assert (plan.shift_vectors, plan.lifetime_vectors, plan.points_per_vector,
            plan.heldout_vectors, plan.heldout_points, plan.scale_max, plan.seed,
            plan.heldout_seed) == (16, 4, 8, 4, 4, 1.25, 11, 14)


def test_plan_of_scale_max_just_above_1_passes():
    assert plan_of(plan_raw(scale_max=1.0001), "kit").scale_max == 1.0001


def test_plan_of_seeds_differing_by_3_pass_in_both_orders():
    assert plan_of(plan_raw(seed=14, heldout_seed=11), "kit").seed == 14
    assert plan_of(plan_raw(seed=11, heldout_seed=14), "kit").seed == 11


def missing_key():
    raw = plan_raw()
    del raw["heldout_points"]
    return raw


@pytest.mark.parametrize("raw", [
    None,
    missing_key(),
    plan_raw(points_per_chunk=4),
    plan_raw(points_per_vector=0),
    plan_raw(heldout_points=True),
    plan_raw(shift_vectors=12),
    plan_raw(heldout_vectors=6),
    plan_raw(shift_vectors=16.0),
    plan_raw(scale_max=1),
    plan_raw(scale_max=1.0),
    plan_raw(scale_max=10),
    plan_raw(scale_max="1.25"),
    plan_raw(seed=11, heldout_seed=11),
    plan_raw(seed=11, heldout_seed=12),
    plan_raw(seed=12, heldout_seed=11),
    plan_raw(seed=11, heldout_seed=13),
    plan_raw(seed=13, heldout_seed=11),
    plan_raw(lifetime_vectors=6),
    plan_raw(lifetime_vectors=0),
    plan_raw(seed=-3),
    plan_raw(heldout_seed=True),
], ids=["none", "missing_key", "unknown_key", "count_0", "bool_count", "shift_vectors_12",
        "heldout_vectors_6", "float_count", "scale_max_1", "scale_max_1.0", "scale_max_10",
        "scale_max_text", "seeds_equal", "seeds_differ_by_1", "seeds_differ_by_1_reversed",
        "seeds_differ_by_2", "seeds_differ_by_2_reversed", "lifetime_vectors_6",
        "lifetime_vectors_0", "negative_seed", "bool_seed"])
def test_plan_of_refuses(raw):
    with pytest.raises(SurrogateError):
        plan_of(raw, "kit")


# ---------------------------------------------------------------- groups


def duty(path, domain, ps, vth0_v, model="pmos_io"):
    return SimpleNamespace(path=path, model=model, domain=domain, vth0_v=vth0_v,
                           stress_vgs_v=SUPPLIES[domain] if domain in SUPPLIES else 1.0, ps=ps)


DUTIES = [duty("x1.mp1", "iovdd", 0.5, 0.75), duty("x1.mp2", "iovdd", 0.5, -0.80),
          duty("x2.mp3", "vdd", 0.25, 0.40), duty("x3.mp4", "iovdd", 0.9, 0.70)]
EOL = {"x1.mp1": 0.030, "x1.mp2": 0.025, "x2.mp3": 0.012, "x3.mp4": 0.0}


def test_groups_of_leaves_out_unshifted_and_shares_equal_domain_and_ps():
    groups = groups_of(DUTIES, EOL, SUPPLIES)
    assert [(g.name, g.domain, g.ps, g.devices, g.eol_v) for g in groups] == [
        ("iovdd_ps0.500000", "iovdd", 0.5, ("x1.mp1", "x1.mp2"), (0.030, 0.025)),
        ("vdd_ps0.250000", "vdd", 0.25, ("x2.mp3",), (0.012,))]


def test_groups_of_norm_is_mean_shift_over_headroom():
    iovdd, vdd = groups_of(DUTIES, EOL, SUPPLIES)
    # 0.030 / (3.3 - 0.75) = 0.0117647059, 0.025 / (3.3 - 0.80) = 0.0100000000: mean 0.0108823529
    assert iovdd.norm == pytest.approx(0.0108823529, rel=1e-8)
    # 0.012 / (1.2 - 0.40) = 0.015
    assert vdd.norm == pytest.approx(0.015, rel=1e-12)


def test_groups_of_splits_ps_apart_past_rounding():
    near = [duty("a", "vdd", 0.5, 0.4), duty("b", "vdd", 0.5000001, 0.4)]
    apart = [duty("a", "vdd", 0.5, 0.4), duty("b", "vdd", 0.500002, 0.4)]
    shifts = {"a": 0.01, "b": 0.01}
    assert len(groups_of(near, shifts, SUPPLIES)) == 1
    assert len(groups_of(apart, shifts, SUPPLIES)) == 2


def test_groups_of_vth0_just_below_supply_passes():
    assert groups_of([duty("a", "vdd", 0.5, 1.199)], {"a": 0.01}, SUPPLIES)[0].norm == \
        pytest.approx(0.01 / 0.001)


@pytest.mark.parametrize("duties, shifts", [
    (DUTIES, {**EOL, "x2.mp3": -0.001}),
    (DUTIES, {k: v for k, v in EOL.items() if k != "x2.mp3"}),
    ([duty("a", "vdd", 0.5, 1.2)], {"a": 0.01}),
    ([duty("a", "vdd", 0.5, -1.3)], {"a": 0.01}),
    ([duty("a", "vcore", 0.5, 0.4)], {"a": 0.01}),
    (DUTIES, {k: 0.0 for k in EOL}),
    ([], {}),
], ids=["negative_shift", "missing_shift", "vth0_equals_supply", "vth0_above_supply",
        "unknown_supply", "no_shifted_device", "no_device"])
def test_groups_of_refuses(duties, shifts):
    with pytest.raises(SurrogateError):
        groups_of(duties, shifts, SUPPLIES)


def test_groups_of_refuses_nan_shift():
    with pytest.raises(SurrogateError):
        groups_of(DUTIES, {**EOL, "x2.mp3": math.nan}, SUPPLIES)


# ---------------------------------------------------------------- group_scales


def test_group_scales_of_shifts_at_0p3_eol():
    groups = groups_of(DUTIES, EOL, SUPPLIES)
    shifts = {p: 0.3 * v for p, v in EOL.items()}
    assert group_scales(groups, shifts, "t") == pytest.approx([0.3, 0.3], rel=1e-12)


def test_vector_shifts_inverts_group_scales():
    groups = groups_of(DUTIES, EOL, SUPPLIES)
    shifts = vector_shifts(groups, [0.3, 1.1])
    assert shifts == pytest.approx({"x1.mp1": 0.009, "x1.mp2": 0.0075, "x2.mp3": 0.0132})
    assert group_scales(groups, shifts, "t") == pytest.approx([0.3, 1.1], rel=1e-12)


def test_group_scales_within_rel_passes():
    groups = groups_of(DUTIES, EOL, SUPPLIES)
    shifts = {**vector_shifts(groups, [0.3, 0.3]), "x1.mp2": 0.025 * (0.3 + 0.5e-6)}
    assert group_scales(groups, shifts, "t")[0] == pytest.approx(0.3, rel=1e-5)


@pytest.mark.parametrize("ratios", [(0.3, 0.31), (0.31, 0.3), (0.3, 0.3 + 2e-6),
                                    (0.3 + 2e-6, 0.3)])
def test_group_scales_refuses_unequal_scales_in_a_group(ratios):
    groups = groups_of(DUTIES, EOL, SUPPLIES)
    shifts = {**vector_shifts(groups, [0.3, 0.3]),
              "x1.mp1": 0.030 * ratios[0], "x1.mp2": 0.025 * ratios[1]}
    with pytest.raises(SurrogateError):
        group_scales(groups, shifts, "t")


def test_group_scales_refuses_shifted_device_outside_groups():
    groups = groups_of(DUTIES, EOL, SUPPLIES)
    ok = {**vector_shifts(groups, [0.3, 0.3]), "x3.mp4": 0.0}
    assert group_scales(groups, ok, "t") == pytest.approx([0.3, 0.3])
    with pytest.raises(SurrogateError):
        group_scales(groups, {**ok, "x3.mp4": 0.001}, "t")


def test_group_scales_refuses_missing_device_shift():
    groups = groups_of(DUTIES, EOL, SUPPLIES)
    shifts = vector_shifts(groups, [0.3, 0.3])
    del shifts["x1.mp2"]
    with pytest.raises(SurrogateError):
        group_scales(groups, shifts, "t")


def test_vector_shifts_refuses_wrong_count_of_scales():
    groups = groups_of(DUTIES, EOL, SUPPLIES)
    with pytest.raises(SurrogateError):
        vector_shifts(groups, [0.3])


# ---------------------------------------------------------------- draws


def test_draws_are_deterministic():
    plan = plan_of(plan_raw(), "kit")
    assert draw_train(plan, 2, INDEX_1, INDEX_2) == draw_train(plan, 2, INDEX_1, INDEX_2)
    assert draw_heldout(plan, 2, INDEX_1, INDEX_2) == draw_heldout(plan, 2, INDEX_1, INDEX_2)


def test_draws_differ_with_the_seed():
    plan = plan_of(plan_raw(), "kit")
    other = plan_of(plan_raw(seed=21, heldout_seed=24), "kit")
    assert draw_train(plan, 2, INDEX_1, INDEX_2) != draw_train(other, 2, INDEX_1, INDEX_2)
    assert draw_heldout(plan, 2, INDEX_1, INDEX_2) != draw_heldout(other, 2, INDEX_1, INDEX_2)


def test_draw_train_points_are_grid_nodes():
    plan = plan_of(plan_raw(), "kit")
    train = draw_train(plan, 2, INDEX_1, INDEX_2)
    assert len(train) == plan.shift_vectors
    nodes = {(a, b) for a in INDEX_1 for b in INDEX_2}
    for scales, points in train:
        assert len(scales) == 2 and all(0 <= s <= plan.scale_max for s in scales)
        assert 1 <= len(points) <= plan.points_per_vector
        assert len(set(points)) == len(points)
        assert set(points) <= nodes


def test_draw_heldout_points_lie_between_grid_ends_and_off_nodes():
    plan = plan_of(plan_raw(), "kit")
    heldout = draw_heldout(plan, 2, INDEX_1, INDEX_2)
    assert len(heldout) == plan.heldout_vectors
    nodes = {(a, b) for a in INDEX_1 for b in INDEX_2}
    points = [p for _, block in heldout for p in block]
    for scales, block in heldout:
        assert len(scales) == 2 and all(0 <= s <= plan.scale_max for s in scales)
        assert 1 <= len(block) <= plan.heldout_points
    assert all(INDEX_1[0] <= a <= INDEX_1[-1] and INDEX_2[0] <= b <= INDEX_2[-1]
               for a, b in points)
    assert not set(points) <= nodes


def test_draw_heldout_refuses_axis_not_increasing():
    plan = plan_of(plan_raw(), "kit")
    with pytest.raises(SurrogateError):
        draw_heldout(plan, 2, [0.8, 0.2, 0.05], INDEX_2)
    with pytest.raises(SurrogateError):
        draw_heldout(plan, 2, INDEX_1, [0.0, 3.0, 9.0])


# ---------------------------------------------------------------- FreshTable.at

# index_1 (slew) 0.1, 0.3, 0.7; index_2 (load) 1, 2, 6; every value differs
LOOKUP = FreshTable([0.1, 0.3, 0.7], [1.0, 2.0, 6.0],
                    [[1.0, 2.0, 4.0], [3.0, 5.0, 8.0], [6.0, 9.0, 15.0]])


def test_lookup_inside_first_interval_of_both_axes():
    # dx1 = (0.15 - 0.1) / 0.2 = 0.25, dx2 = (1.5 - 1) / 1 = 0.5
    # 0.75*0.5*1 + 0.25*0.5*3 + 0.25*0.5*5 + 0.75*0.5*2 = 0.375 + 0.375 + 0.625 + 0.75
    assert LOOKUP.at(0.15, 1.5) == pytest.approx(2.125, rel=1e-12)


def test_lookup_inside_last_interval_of_both_axes():
    # dx1 = (0.5 - 0.3) / 0.4 = 0.5, dx2 = (3 - 2) / 4 = 0.25
    # 0.5*0.75*5 + 0.5*0.75*9 + 0.5*0.25*15 + 0.5*0.25*8 = 1.875 + 3.375 + 1.875 + 1.0
    assert LOOKUP.at(0.5, 3.0) == pytest.approx(8.125, rel=1e-12)


def test_lookup_beyond_last_index_extends_end_interval():
    # dx1 = (0.9 - 0.3) / 0.4 = 1.5, dx2 = (8 - 2) / 4 = 1.5
    # (-0.5)(-0.5)*5 + 1.5*(-0.5)*9 + 1.5*1.5*15 + (-0.5)*1.5*8 = 1.25 - 6.75 + 33.75 - 6
    assert LOOKUP.at(0.9, 8.0) == pytest.approx(22.25, rel=1e-12)


def test_lookup_at_a_node_is_the_node():
    assert LOOKUP.at(0.3, 2.0) == 5.0


# ---------------------------------------------------------------- fit

D0 = FreshTable(INDEX_1, INDEX_2, [[1.10, 1.62, 3.20], [1.16, 1.69, 3.28], [1.31, 1.85, 3.45]])
NORMS = (0.1, 0.05)


def linear_rows(which, draws, alpha, norms=NORMS, fresh=None):
    """Rows of one arc whose every table is fresh x (1 + sum_g alpha_g s_g norm_g) exactly."""
    rows = []
    for j, (scales, points) in enumerate(draws):
        x = [s * n for s, n in zip(scales, norms)]
        for slew, load in points:
            values = {}
            for name in TABLES:
                a = alpha[name] if isinstance(alpha, dict) else alpha
                d0 = (fresh[name] if fresh else D0).at(slew, load)
                values[name] = d0 * (1 + a[0] * x[0] + a[1] * x[1])
            rows.append(Row(which, ARC, j, tuple(scales), slew, load, values))
    return rows


def train_rows(alpha=(0.8, 0.1)):
    return linear_rows("train", draw_train(plan_of(plan_raw(), "kit"), 2, INDEX_1, INDEX_2),
                       alpha)


def heldout_rows(alpha=(0.8, 0.1)):
    return linear_rows("heldout",
                       draw_heldout(plan_of(plan_raw(), "kit"), 2, INDEX_1, INDEX_2), alpha)


def test_fit_recovers_alpha_of_linear_rows():
    fit = fit_table(train_rows(), "cell_rise", D0, NORMS, residual=False)
    assert fit.residual is None
    assert abs(fit.alpha[0] - 0.8) < 1e-9 and abs(fit.alpha[1] - 0.1) < 1e-9


def test_fit_with_residual_is_fresh_at_no_shift():
    fit = fit_table(train_rows(), "cell_rise", D0, NORMS, residual=True)
    assert fit.residual is not None
    for slew, load in [(0.05, 1.0), (0.37, 4.2), (0.8, 9.0)]:
        d0 = D0.at(slew, load)
        assert fit.predict(d0, slew, load, [0.0, 0.0]) == d0


def test_fit_refuses_unknown_table_no_rows_and_unshifted_row_with_residual():
    with pytest.raises(SurrogateError):
        fit_table(train_rows(), "cell_rise_x", D0, NORMS)
    with pytest.raises(SurrogateError):
        fit_table([], "cell_rise", D0, NORMS)
    rows = train_rows()
    rows[0].scales = (0.0, 0.0)
    with pytest.raises(SurrogateError):
        fit_table(rows, "cell_rise", D0, NORMS, residual=True)


FIT_GROUPS = [Group("iovdd_ps0.500000", "iovdd", 0.5, ("x1.mp1",), (0.03,), NORMS[0]),
              Group("vdd_ps0.250000", "vdd", 0.25, ("x2.mp3",), (0.012,), NORMS[1])]


def fit_samples(rows):
    return Samples("mem", "nokit", CELL, "rtoy-aged-1", FRESH_RUN, FIT_GROUPS, ARCS, rows)


def test_heldout_of_the_fitted_alpha_passes_and_of_twice_alpha_misses():
    fresh = {ARC: {name: D0 for name in TABLES}}
    fits = {(ARC, name): fit_table(train_rows(), name, D0, NORMS) for name in TABLES}
    same = heldout_errors(fit_samples(heldout_rows()), fresh, fits)
    assert same and not misses(same)
    doubled = heldout_errors(fit_samples(heldout_rows((1.6, 0.2))), fresh, fits)
    assert misses(doubled) and worst(doubled).ratio > 1


# ---------------------------------------------------------------- gate


def point(sim, pred, table="cell_rise"):
    return PointError(CELL, ARC, table, 0, 0.2, 3.0, sim, pred, pred)


def test_bound_is_5_pct_or_2_ps_the_larger():
    assert bound_ns(1.0) == pytest.approx(0.05)
    assert bound_ns(-1.0) == pytest.approx(0.05)
    assert bound_ns(0.05) == pytest.approx(0.0025)
    assert bound_ns(0.03) == 0.002
    assert bound_ns(0.010) == 0.002


def test_ratio_is_error_over_bound():
    assert point(1.0, 1.025).ratio == pytest.approx(0.5)
    assert point(0.010, 0.011).ratio == pytest.approx(0.5)


@pytest.mark.parametrize("sim, pred, missed", [
    (1.0, 1.0501, True), (1.0, 1.0499, False), (1.0, 0.9499, True), (1.0, 0.9501, False),
    (0.010, 0.01201, True), (0.010, 0.01199, False), (0.010, 0.00799, True),
    (0.010, 0.00801, False)])
def test_miss_just_past_bound(sim, pred, missed):
    e = point(sim, pred)
    assert (e.ratio > 1) is missed
    assert misses([e]) == ([e] if missed else [])


def test_worst_is_larger_ratio_in_either_order():
    small, large = point(1.0, 1.01), point(0.010, 0.0115)
    assert worst([small, large]) is large
    assert worst([large, small]) is large


def test_worst_of_none_fails():
    with pytest.raises(SurrogateError):
        worst([])


def test_misses_lists_only_points_past_bound():
    inside, past, far = point(1.0, 1.03), point(1.0, 1.06), point(0.010, 0.02)
    assert misses([inside, past, far]) == [past, far]


def test_histogram_bins_by_percent():
    assert HIST_EDGES_PCT == (0.0, 0.5, 1.0, 2.0, 3.0, 4.0, 5.0)
    hist = histogram([point(1.0, 1.007), point(1.0, 1.06), point(1.0, 0.993)],
                     lambda e: "core_to_pad")
    assert hist == {"core_to_pad": [0, 2, 0, 0, 0, 0, 1]}


def test_histogram_edge_goes_to_the_bin_above():
    # 1 / 25 = 4.0% exactly: the 4-5% bin
    assert histogram([point(25.0, 26.0)], lambda e: "c") == {"c": [0, 0, 0, 0, 0, 1, 0]}


# ---------------------------------------------------------------- sample files


def small_samples(source):
    groups = [Group("iovdd_ps0.500000", "iovdd", 0.5, ("x1.mp1", "x1.mp2"), (0.03, 0.025),
                    0.0108823529),
              Group("vdd_ps0.250000", "vdd", 0.25, ("x2.mp3",), (0.012,), 0.015)]
    rows = [Row("train", ARC, 0, (0.5, 1.0), 0.05, 1.0,
                {"cell_rise": 1.1, "rise_transition": 0.9, "cell_fall": 1.0,
                 "fall_transition": 0.85}),
            Row("train", ARC, 1, (1.2, 0.1), 0.8, 9.0,
                {"cell_rise": 3.5, "rise_transition": 5.8, "cell_fall": 3.3,
                 "fall_transition": 5.5}),
            Row("heldout", ARC, 0, (0.7, 0.3), 0.31, 4.2,
                {"cell_rise": 2.0, "rise_transition": 123.456, "cell_fall": 1.9,
                 "fall_transition": 2.9})]
    return Samples(source, "nokit", CELL, "rtoy-aged-1", FRESH_RUN, groups, dict(ARCS), rows)


def write_samples(tmp_path, edit=None, text_edit=None):
    path = tmp_path / "samples.json"
    text = samples_text(small_samples(str(path)), "test")
    if edit:
        doc = json.loads(text)
        edit(doc)
        text = json.dumps(doc)
    if text_edit:
        text = text_edit(text)
    path.write_text(text)
    return path


def test_samples_read_back_equal(tmp_path):
    path = write_samples(tmp_path)
    assert load_samples(path) == small_samples(str(path))


def drop_value(doc):
    del doc["rows"][1]["values"]["cell_fall"]


def extra_scale(doc):
    doc["rows"][0]["scales"].append(0.2)


def unknown_arc(doc):
    doc["rows"][2]["arc"] = "pad_p2c"


def no_heldout(doc):
    doc["rows"] = doc["rows"][:2]


def wrong_format(doc):
    doc["format"] = "duty-drift surrogate samples 2"


@pytest.mark.parametrize("edit, text_edit", [
    (wrong_format, None),
    (drop_value, None),
    (None, lambda t: t.replace("123.456", "NaN")),
    (extra_scale, None),
    (unknown_arc, None),
    (no_heldout, None),
    (None, lambda t: t[: len(t) // 2]),
], ids=["wrong_format", "row_missing_a_table", "nan_value", "wrong_count_of_scales",
        "unknown_arc", "arc_without_heldout", "not_json"])
def test_load_samples_refuses(tmp_path, edit, text_edit):
    path = write_samples(tmp_path, edit, text_edit)
    with pytest.raises(SurrogateError):
        load_samples(path)


def test_load_samples_refuses_missing_file(tmp_path):
    with pytest.raises(SurrogateError):
        load_samples(tmp_path / "none.json")


def test_load_samples_refuses_arc_that_is_not_a_table(tmp_path):
    path = write_samples(tmp_path, lambda doc: doc["arcs"].update({ARC: 3}))
    with pytest.raises(SurrogateError):
        load_samples(path)


# ---------------------------------------------------------------- command line


def fresh_of_fragment():
    cell = header.header_from_text(FRAGMENT.read_text(), str(FRAGMENT), [CELL]).cell(CELL)
    return fresh_tables(cell, ARCS)[ARC]


def linear_samples(path):
    """Samples of the toy pad made exactly from the linear model on its fresh fragment."""
    plan = plan_of(plan_raw(), "kit")
    fresh = fresh_of_fragment()
    rows = (linear_rows("train", draw_train(plan, 2, INDEX_1, INDEX_2), ALPHA, fresh=fresh)
            + linear_rows("heldout", draw_heldout(plan, 2, INDEX_1, INDEX_2), ALPHA,
                          fresh=fresh))
    return Samples(str(path), "nokit", CELL, "rtoy-aged-1", FRESH_RUN, FIT_GROUPS, ARCS, rows)


def gate(path, *extra):
    return main(["gate", "--samples", str(path), "--fresh-dir", str(FRAGMENT.parent),
                 "--limit-pct", "5", "--limit-ns", "0.002", *extra])


def test_fragment_axes_are_the_grid_of_the_draws():
    for t in fresh_of_fragment().values():
        assert (t.index_1, t.index_2) == (INDEX_1, INDEX_2)


def test_gate_passes_samples_of_a_linear_model(tmp_path, capsys):
    path = tmp_path / f"{CELL}.json"
    path.write_text(samples_text(linear_samples(path), "test"))
    assert gate(path) == 0
    out = capsys.readouterr().out
    assert "held-out gate: PASS" in out and "MISS" not in out


def test_gate_misses_a_heldout_row_6_pct_off(tmp_path, capsys):
    path = tmp_path / f"{CELL}.json"
    samples = linear_samples(path)
    row = samples.of(ARC, "heldout")[0]
    row.values["cell_rise"] *= 1.06
    path.write_text(samples_text(samples, "test"))
    assert gate(path) == 1
    out = capsys.readouterr().out
    assert out.count("MISS ") == 1 and f"{CELL} {ARC} cell_rise vector 0" in out
    assert "held-out gate: FAIL (1 of" in out


def test_gate_writes_one_csv_line_a_point(tmp_path):
    path = tmp_path / f"{CELL}.json"
    samples = linear_samples(path)
    path.write_text(samples_text(samples, "test"))
    assert gate(path, "--csv", str(tmp_path / "points.csv")) == 0
    lines = (tmp_path / "points.csv").read_text().splitlines()
    assert len(lines) == 1 + len(TABLES) * len(samples.of(ARC, "heldout"))
    assert lines[1].startswith(f"{CELL},{ARC},core_to_pad,")


def test_gate_cannot_run_without_sample_file(tmp_path, capsys):
    assert gate(tmp_path / "none.json") == 2
    assert "ERROR" in capsys.readouterr().err


def test_gate_cannot_run_on_another_fresh_run(tmp_path):
    path = tmp_path / f"{CELL}.json"
    samples = linear_samples(path)
    samples.fresh_run_id = "rtoy-fresh-2"
    path.write_text(samples_text(samples, "test"))
    assert gate(path) == 2


def test_gate_cannot_run_without_fresh_fragment(tmp_path):
    path = tmp_path / f"{CELL}.json"
    path.write_text(samples_text(linear_samples(path), "test"))
    assert main(["gate", "--samples", str(path), "--fresh-dir", str(tmp_path),
                 "--limit-pct", "5", "--limit-ns", "0.002"]) == 2


def test_gate_cannot_run_with_limit_0(tmp_path):
    path = tmp_path / f"{CELL}.json"
    path.write_text(samples_text(linear_samples(path), "test"))
    assert main(["gate", "--samples", str(path), "--fresh-dir", str(FRAGMENT.parent),
                 "--limit-pct", "0", "--limit-ns", "0.002"]) == 2


# ---------------------------------------------------------------- lifetimes' line and features


def test_draw_lifetimes_puts_every_group_at_one_scale_on_grid_nodes():
    plan = plan_of(plan_raw(), "kit")
    i1, i2 = [0.01, 0.1, 1.0], [0.5, 2.0, 8.0]
    got = draw_lifetimes(plan, 3, i1, i2)
    assert got == draw_lifetimes(plan, 3, i1, i2)
    assert len(got) == plan.lifetime_vectors == 4
    # scale_max (k - 1/2) / 4 = 1.25 x 0.125, 0.375, 0.625, 0.875
    assert [v for v, _ in got] == [[s] * 3 for s in (0.15625, 0.46875, 0.78125, 1.09375)]
    assert all(s in i1 and c in i2 for _, pts in got for s, c in pts)


@pytest.mark.parametrize("x", [[0.0, 0.0], [0.02, -0.02]])
def test_residual_features_refuse_no_shift(x):
    with pytest.raises(SurrogateError):
        residual_features(0.1, 1.0, np.array(x))


def test_residual_features_are_slew_load_size_and_mix():
    got = residual_features(0.1, 1.0, np.array([0.03, 0.01]))
    assert got.tolist() == pytest.approx([0.1, 1.0, 0.04, 0.75, 0.25], abs=1e-15)


# ---------------------------------------------------------------- linear part

# a model's linear coefficients, TERMS x groups: every one nonzero, unequal between the groups
COEF = {"alpha": (0.8, 0.1), "per_slew": (0.03, -0.02), "per_load": (0.004, 0.011),
        "offset": (0.05, -0.03)}
# a model whose change on the lifetimes' line is below 0 at the node (0.05, 1.0) and above it
# at the others
FALLING = {"alpha": (0.4, 0.2), "per_slew": (0.1, 0.05), "per_load": (0.01, 0.0),
           "offset": (-0.5, -0.2)}
SCALES_ON_LINE = (0, 0.135, 0.5, 1, 1.25)
LINE = np.asarray(NORMS) / sum(NORMS)
NODES = [(i, j) for i in range(len(INDEX_1)) for j in range(len(INDEX_2))]


def coef_of(terms):
    return np.array([v for name in TERMS for v in terms[name]])


def linear_model(terms, bend=0.0):
    """d0 + linear_terms . coef, plus bend x S^2 ns."""
    coef = coef_of(terms)
    return lambda d0, slew, load, x: (d0 + float(linear_terms(d0, slew, load, x) @ coef)
                                      + bend * float(np.sum(x)) ** 2)


def training_draws():
    plan = plan_of(plan_raw(), "kit")
    return draw_train(plan, 2, INDEX_1, INDEX_2) + draw_lifetimes(plan, 2, INDEX_1, INDEX_2)


def model_rows(model, draws=None, which="train"):
    """Rows of one arc whose every table is model(d0, slew, load, x), x_g = s_g norm_g."""
    rows = []
    for j, (scales, points) in enumerate(training_draws() if draws is None else draws):
        x = np.asarray(scales) * np.asarray(NORMS)
        for slew, load in points:
            value = model(D0.at(slew, load), slew, load, x)
            rows.append(Row(which, ARC, j, tuple(scales), slew, load,
                            {name: value for name in TABLES}))
    return rows


def line_changes(coef):
    """The linear change on the lifetimes' line at each node of D0's grid, per unit of S."""
    return [float(linear_terms(D0.values[i][j], INDEX_1[i], INDEX_2[j], LINE) @ coef)
            for i, j in NODES]


def test_terms_are_alpha_per_slew_per_load_offset():
    assert TERMS == ("alpha", "per_slew", "per_load", "offset")


def test_linear_terms_of_a_point_by_hand():
    got = linear_terms(1.5, 0.2, 3.0, np.array([0.1, 0.05]))
    assert got.tolist() == pytest.approx([0.15, 0.075, 0.02, 0.01, 0.3, 0.15, 0.1, 0.05],
                                         rel=1e-12)


def test_fit_recovers_each_term_of_a_linear_model():
    fit = fit_table(model_rows(linear_model(COEF)), "cell_rise", D0, NORMS, residual=False)
    for name in TERMS:
        assert fit.term(name) == pytest.approx(COEF[name], abs=1e-9), name
    assert fit.alpha == pytest.approx(COEF["alpha"], abs=1e-9)
    assert fit.coef == pytest.approx(coef_of(COEF), abs=1e-9)


def test_fit_of_pure_nbti_rows_gives_alpha_and_no_other_term():
    fit = fit_table(train_rows(), "cell_rise", D0, NORMS, residual=False)
    assert fit.alpha == pytest.approx((0.8, 0.1), abs=1e-9)
    for name in TERMS[1:]:
        assert np.abs(fit.term(name)).max() < 1e-9, name


def test_linear_at_one_point_by_hand():
    fit = surrogate.TableFit(np.array(NORMS), coef_of(COEF), None)
    # x = (0.06, 0.045); d0 1.5, slew 0.37, load 4.2
    # group 1: 0.06 (0.8 x 1.5 + 0.03 x 0.37 + 0.004 x 4.2 + 0.05) = 0.06 x 1.2779 = 0.076674
    # group 2: 0.045 (0.1 x 1.5 - 0.02 x 0.37 + 0.011 x 4.2 - 0.03) = 0.045 x 0.1588 = 0.007146
    assert fit.linear(1.5, 0.37, 4.2, (0.6, 0.9)) == pytest.approx(1.58382, rel=1e-12)


def test_fit_weights_rows_that_disagree_by_their_bounds():
    # one point: 8 rows of 0.03 ns (bound 2 ps, weight 250000), 8 of 0.5 ns (bound 25 ps,
    # weight 1600); the linear part is their weighted mean, the residual's value 0 there
    rows = [Row("train", ARC, k, (1.0, 1.0), 0.2, 3.0, {name: d for name in TABLES})
            for k, d in enumerate([0.03] * 8 + [0.5] * 8)]
    fit = fit_table(rows, "cell_rise", D0, NORMS)
    mean = (0.03 * 250000 + 0.5 * 1600) / (250000 + 1600)
    assert fit.linear(1.69, 0.2, 3.0, (1.0, 1.0)) == pytest.approx(mean, abs=1e-9)
    features = residual_features(0.2, 3.0, np.asarray(NORMS))
    assert fit.residual.predict(np.array([features]))[0] == pytest.approx(0.0, abs=1e-9)


# ---------------------------------------------------------------- the form at one point


def bent_fit():
    """cell_rise of COEF's model bent by 3 S^2 ns: the residual rises with S."""
    return fit_table(model_rows(linear_model(COEF, bend=3.0)), "cell_rise", D0, NORMS)


def test_predict_at_one_point_is_the_form_by_hand():
    fit = bent_fit()
    slew, load, scales = 0.37, 4.2, (1.2, 0.9)
    d0 = D0.at(slew, load)
    x = [1.2 * NORMS[0], 0.9 * NORMS[1]]
    size = x[0] + x[1]
    linear = d0
    for g in range(2):
        linear += (fit.term("alpha")[g] * d0 * x[g] + fit.term("per_slew")[g] * slew * x[g]
                   + fit.term("per_load")[g] * load * x[g] + fit.term("offset")[g] * x[g])
    mix = [round(x[0] / size, 9), round(x[1] / size, 9)]
    shifted, unshifted = fit.residual.predict(np.array([[slew, load, size, *mix],
                                                        [slew, load, 0.0, *mix]]))
    rise = float(shifted - unshifted)
    assert rise > 1e-3
    assert fit.linear(d0, slew, load, scales) == pytest.approx(linear, rel=1e-12)
    assert fit.predict(d0, slew, load, scales) == pytest.approx(linear + rise, rel=1e-12)
    assert fit.predict(d0, slew, load, (0.0, 0.0)) == d0


def test_predict_many_is_predict_at_each_point_in_order():
    fit = bent_fit()
    points = [(D0.at(0.37, 4.2), 0.37, 4.2, (1.2, 0.9)), (1.62, 0.05, 3.0, (0.0, 0.0)),
              (D0.at(0.1, 2.0), 0.1, 2.0, (0.2, 1.1)), (3.45, 0.8, 9.0, (1.25, 0.0))]
    got = fit.predict_many(points)
    assert got == [fit.predict(*p) for p in points]
    assert got[1] == 1.62
    assert len(set(got)) == 4


# ---------------------------------------------------------------- floor on the lifetimes' line


def falling_fit(pmos_driven, residual=True):
    """FALLING's model bent by -3 S^2 ns: its change on the lifetimes' line is below 0."""
    return fit_table(model_rows(linear_model(FALLING, bend=-3.0)), "cell_rise", D0, NORMS,
                     residual, pmos_driven=pmos_driven)


def on_the_line(fit, i, j):
    return [fit.predict(D0.values[i][j], INDEX_1[i], INDEX_2[j], (s, s)) for s in SCALES_ON_LINE]


def test_falling_model_changes_below_0_on_the_line_at_one_node_only():
    changes = line_changes(coef_of(FALLING))
    assert changes[0] < -0.02
    assert min(changes[1:]) > 0


def test_fit_not_pmos_driven_goes_below_fresh_on_the_line():
    fit = falling_fit(False)
    assert min(line_changes(fit.coef)) < -0.01
    assert any(on_the_line(fit, i, j)[-1] < D0.values[i][j] - 0.001 for i, j in NODES)


def test_fit_pmos_driven_holds_the_linear_change_on_the_line_at_or_above_0():
    least = min(line_changes(falling_fit(True, residual=False).coef))
    assert -FLOOR_SLACK_NS <= least < 1e-6


def test_fit_pmos_driven_predicts_non_decreasing_from_fresh_on_the_line():
    fit = falling_fit(True)
    for i, j in NODES:
        values = on_the_line(fit, i, j)
        assert values[0] == D0.values[i][j]
        assert all(b >= a - FLOOR_SLACK_NS for a, b in zip(values, values[1:])), (i, j, values)
        assert min(values) >= D0.values[i][j] - FLOOR_SLACK_NS, (i, j, values)


def test_fit_pmos_driven_above_the_floor_is_the_unconstrained_fit(monkeypatch):
    assert min(line_changes(coef_of(COEF))) > 0
    rows = model_rows(linear_model(COEF))
    free = fit_table(rows, "cell_rise", D0, NORMS, residual=False)
    monkeypatch.setattr(surrogate, "minimize", lambda *a, **k: pytest.fail("SLSQP was run"))
    held = fit_table(rows, "cell_rise", D0, NORMS, residual=False, pmos_driven=True)
    assert np.array_equal(held.coef, free.coef)


@pytest.mark.parametrize("related_pin, timing_type, held", [
    ("c2p", "combinational", {"cell_rise", "rise_transition"}),
    ("c2p_en", "three_state_enable", {"cell_rise", "rise_transition"}),
    ("pad", "combinational", {"cell_rise", "rise_transition", "cell_fall"}),
    ("PAD", "combinational", {"cell_rise", "rise_transition", "cell_fall"}),
    ("c2p_en", "three_state_disable", set()),
], ids=["core_to_pad", "three_state_enable", "pad_to_core", "pad_to_core_upper_case",
        "three_state_disable"])
def test_fit_cell_holds_the_pmos_driven_tables_of_the_arc_class(related_pin, timing_type, held):
    arcs = {ARC: {"related_pin": related_pin, "pin": "pad", "timing_type": timing_type,
                  "timing_sense": "positive_unate"}}
    samples = Samples("mem", "nokit", CELL, "rtoy-aged-1", FRESH_RUN, FIT_GROUPS, arcs,
                      model_rows(linear_model(FALLING)))
    fits = fit_cell(samples, {ARC: {name: D0 for name in TABLES}}, residual=False)
    for name in TABLES:
        least = min(line_changes(fits[(ARC, name)].coef))
        assert (least >= -FLOOR_SLACK_NS) is (name in held), name


# a = diag(1, 2, 0), y = (-3, 2, 0): unconstrained c = (-3, 1, 0). Held to c_1 + c_2 >= 0 it
# minimises (c_1 + 3)^2 + (2 c_2 - 2)^2 on c_1 = -c_2: c_2 = 1.4 (the third column is zero)
SQUARES_A = np.array([[1.0, 0.0, 0.0], [0.0, 2.0, 0.0], [0.0, 0.0, 0.0]])
SQUARES_Y = np.array([-3.0, 2.0, 0.0])


def test_least_squares_with_a_floor_is_the_held_optimum_by_hand():
    floor = np.array([[1.0, 1.0, 0.0], [0.5, 2.0, 0.0]])
    c = surrogate._least_squares(SQUARES_A, SQUARES_Y, floor, "t")
    assert c == pytest.approx([-1.4, 1.4, 0.0], abs=1e-9)
    assert float(np.min(floor @ c)) >= -FLOOR_SLACK_NS


def test_least_squares_without_a_floor_is_the_unconstrained_optimum():
    c = surrogate._least_squares(SQUARES_A, SQUARES_Y, None, "t")
    assert c == pytest.approx([-3.0, 1.0, 0.0], abs=1e-12)


def test_least_squares_meeting_the_floor_at_exactly_0_is_unconstrained(monkeypatch):
    monkeypatch.setattr(surrogate, "minimize", lambda *a, **k: pytest.fail("SLSQP was run"))
    floor = np.array([[0.0, 0.0, 0.0], [0.0, 1.0, 0.0]])
    free = np.linalg.lstsq(SQUARES_A, SQUARES_Y, rcond=None)[0]
    assert np.array_equal(surrogate._least_squares(SQUARES_A, SQUARES_Y, floor, "t"), free)


@pytest.mark.parametrize("short, success, passes", [
    (0.0, True, True), (-0.5e-9, True, True), (-1e-9, True, True), (-1.5e-9, True, False),
    (-3e-9, True, False), (0.0, False, False)])
def test_least_squares_accepts_slsqp_short_of_the_floor_by_the_slack_only(
        monkeypatch, short, success, passes):
    monkeypatch.setattr(surrogate, "minimize", lambda *a, **k: SimpleNamespace(
        x=np.array([short, 1.0]), success=success, message="stand-in"))
    a, y, floor = np.eye(2), np.array([-1.0, 1.0]), np.array([[1.0, 0.0]])
    if passes:
        assert surrogate._least_squares(a, y, floor, "t").tolist() == [short, 1.0]
    else:
        with pytest.raises(SurrogateError, match="did not converge"):
            surrogate._least_squares(a, y, floor, "t")


# ---------------------------------------------------------------- regression draws

# seeds far apart: taken are 11, 12, 13 (training) and 31, 32 (the gate)
FAR = dict(seed=11, heldout_seed=31)


def seeds_draw(**change):
    return {"name": "review", "reason": "draws that chose the form", "seeds": [21, 40],
            **change}


def grid_draw(**change):
    return {"name": "corner", "reason": "a miss where the fresh delay changes sign",
            "cell": CELL, "arc": ARC, "scales": [1.1, 0.5], "slews": [0.1, 0.3],
            "loads": [2.0, 4.0, 6.0], **change}


def left_out(**change):
    return {"cell": CELL, "arc": ARC, "seed": 40, "vector": 2, "reason": "ngspice stopped",
            **change}


def without(raw, key):
    return {k: v for k, v in raw.items() if k != key}


def regression(*items, **plan):
    raw = plan_raw(**plan, regression=list(items))
    return regression_of(raw, plan_of(raw, "kit"), "kit")


def test_regression_of_reads_both_kinds():
    draws = regression(seeds_draw(left_out=[left_out()]), grid_draw(scales=[1, 0.5]))
    assert draws == [
        RegressionDraw("review", "draws that chose the form", seeds=(21, 40),
                       left_out=(LeftOut(CELL, ARC, 40, 2, "ngspice stopped"),)),
        RegressionDraw("corner", "a miss where the fresh delay changes sign", cell=CELL,
                       arc=ARC, scales=(1.0, 0.5), slews=(0.1, 0.3), loads=(2.0, 4.0, 6.0))]
    assert all(type(v) is float for v in draws[1].scales)
    assert draws[0].sets() == ["review/21", "review/40"]
    assert draws[1].sets() == ["corner"]


def test_regression_of_seeds_without_left_out():
    assert regression(seeds_draw())[0].left_out == ()


def test_no_regression_list_gives_no_draws():
    plan = plan_of(plan_raw(), "kit")
    assert regression_of(plan_raw(), plan, "kit") == []
    assert regression_of(None, plan, "kit") == []
    assert regression() == []


def test_plan_of_reads_the_plan_beside_a_regression_list():
    assert plan_of(plan_raw(regression=[seeds_draw()]), "kit") == plan_of(plan_raw(), "kit")


@pytest.mark.parametrize("items", [
    ["review"],
    [seeds_draw(cell=CELL)],
    [grid_draw(vector=0)],
    [without(seeds_draw(), "reason")],
    [without(grid_draw(), "loads")],
    [without(grid_draw(), "name")],
    [seeds_draw(name="")],
    [seeds_draw(name="  ")],
    [seeds_draw(name=3)],
    [grid_draw(reason="")],
    [seeds_draw(name="review/a")],
    [seeds_draw(), grid_draw(name="review")],
    [grid_draw(), seeds_draw(name="corner")],
    [seeds_draw(seeds=21)],
    [seeds_draw(seeds=[])],
    [seeds_draw(seeds=[21, 40, 21])],
    [seeds_draw(seeds=[21, True])],
    [seeds_draw(seeds=[21, -1])],
    [seeds_draw(seeds=[21, 40.0])],
    [seeds_draw(left_out=[left_out(seed=22)])],
    [seeds_draw(left_out=[without(left_out(), "reason")])],
    [seeds_draw(left_out=[left_out(when="now")])],
    [seeds_draw(left_out=["c2p_pad"])],
    [seeds_draw(left_out=[left_out(vector=2.0)])],
    [seeds_draw(left_out=[left_out(vector="2")])],
    [seeds_draw(left_out=[left_out(vector=True)])],
    [seeds_draw(left_out=[left_out(cell=3)])],
    [grid_draw(cell="")],
    [grid_draw(arc=None)],
    [grid_draw(scales=[-0.001, 0.5])],
    [grid_draw(slews=[0.0, 0.3])],
    [grid_draw(loads=[2.0, 0.0])],
    [grid_draw(slews=[])],
    [grid_draw(scales=["1.1", 0.5])],
    [grid_draw(scales=[True, 0.5])],
    [grid_draw(loads=[2.0, math.inf])],
    [grid_draw(slews=0.1)],
], ids=["not_a_table", "unknown_key_of_seeds", "unknown_key_of_grid", "missing_reason",
        "missing_loads", "missing_name", "name_empty", "name_blank", "name_not_text",
        "reason_empty", "name_with_slash", "name_taken", "name_taken_reversed",
        "seeds_not_a_list", "seeds_empty", "seeds_repeated", "seed_bool", "seed_negative",
        "seed_float", "left_out_seed_not_drawn", "left_out_missing_key", "left_out_unknown_key",
        "left_out_not_a_table", "left_out_vector_float", "left_out_vector_text",
        "left_out_vector_bool", "left_out_cell_not_text", "grid_cell_empty", "grid_arc_none",
        "scale_negative", "slew_0", "load_0", "slews_empty", "scale_text", "scale_bool",
        "load_infinite", "slews_not_a_list"])
def test_regression_of_refuses(items):
    with pytest.raises(SurrogateError):
        regression(*items)


def test_regression_of_refuses_seeds_holding_a_list():
    with pytest.raises(SurrogateError):
        regression(seeds_draw(seeds=[[21]]))


@pytest.mark.parametrize("seed, refused", [
    (9, False), (10, True), (11, True), (12, True), (13, True), (14, False),
    (29, False), (30, True), (31, True), (32, True), (33, False), (0, False)],
    ids=["seed-2", "seed-1", "seed", "seed+1", "seed+2", "seed+3", "heldout_seed-2",
         "heldout_seed-1", "heldout_seed", "heldout_seed+1", "heldout_seed+2", "zero"])
def test_regression_of_refuses_seeds_of_the_training_and_gate_draws(seed, refused):
    # a draw with seed s takes s and s + 1
    item = seeds_draw(seeds=[21, seed])
    if refused:
        with pytest.raises(SurrogateError, match="training or gate"):
            regression(item, **FAR)
    else:
        assert regression(item, **FAR)[0].seeds == (21, seed)


def test_regression_of_grid_limits_pass():
    draw = regression(grid_draw(scales=[0, 0.5], slews=[1e-9, 0.3], loads=[1e-9]))[0]
    assert (draw.scales, draw.slews, draw.loads) == ((0.0, 0.5), (1e-9, 0.3), (1e-9,))


def test_regression_vectors_of_seeds_are_each_seeds_heldout_draw_less_left_out():
    plan = plan_of(plan_raw(), "kit")
    draw = RegressionDraw("review", "r", seeds=(21, 40), left_out=(
        LeftOut(CELL, ARC, 21, 2, "stopped"), LeftOut("other_pad", ARC, 40, 1, "stopped"),
        LeftOut(CELL, "p2c_pad", 40, 0, "stopped")))
    want = []
    for seed in (21, 40):
        vectors = draw_heldout(replace(plan, heldout_seed=seed), 2, INDEX_1, INDEX_2)
        assert vectors != draw_heldout(plan, 2, INDEX_1, INDEX_2)
        want += [(f"review/{seed}", j, scales, points) for j, (scales, points)
                 in enumerate(vectors) if (seed, j) != (21, 2)]
    got = regression_vectors(draw, plan, CELL, ARC, 2, INDEX_1, INDEX_2)
    assert got == want
    assert len(got) == 2 * plan.heldout_vectors - 1
    other_arc = regression_vectors(draw, plan, CELL, "p2c_pad", 2, INDEX_1, INDEX_2)
    assert [(which, j) for which, j, _, _ in other_arc] == [
        ("review/21", 0), ("review/21", 1), ("review/21", 2), ("review/21", 3),
        ("review/40", 1), ("review/40", 2), ("review/40", 3)]
    other_cell = regression_vectors(draw, plan, "other_pad", ARC, 2, INDEX_1, INDEX_2)
    assert len(other_cell) == 2 * plan.heldout_vectors - 1
    assert ("review/40", 1) not in [(which, j) for which, j, _, _ in other_cell]


def test_regression_vectors_of_a_grid_draw_are_one_vector_on_its_arc_only():
    plan = plan_of(plan_raw(), "kit")
    draw = regression(grid_draw())[0]
    assert regression_vectors(draw, plan, CELL, ARC, 2, INDEX_1, INDEX_2) == [
        ("corner", 0, [1.1, 0.5],
         [(0.1, 2.0), (0.1, 4.0), (0.1, 6.0), (0.3, 2.0), (0.3, 4.0), (0.3, 6.0)])]
    assert regression_vectors(draw, plan, "other_pad", ARC, 2, INDEX_1, INDEX_2) == []
    assert regression_vectors(draw, plan, CELL, "p2c_pad", 2, INDEX_1, INDEX_2) == []


@pytest.mark.parametrize("n_groups", [1, 3])
def test_regression_vectors_refuse_a_wrong_count_of_scales(n_groups):
    draw = regression(grid_draw())[0]
    with pytest.raises(SurrogateError):
        regression_vectors(draw, plan_of(plan_raw(), "kit"), CELL, ARC, n_groups, INDEX_1,
                           INDEX_2)


# ---------------------------------------------------------------- regression files


def regression_samples(source):
    s = small_samples(source)
    for row, which in zip(s.rows, ("review/21", "review/40", "corner")):
        row.set = which
    return s


def write_regression(tmp_path, samples_of=regression_samples, regression=True):
    path = tmp_path / "regression.json"
    path.write_text(samples_text(samples_of(str(path)), "test", regression=regression))
    return path


def test_regression_file_reads_back_equal(tmp_path):
    path = write_regression(tmp_path)
    assert json.loads(path.read_text())["format"] == "duty-drift surrogate regression 1"
    assert load_samples(path, regression=True) == regression_samples(str(path))


def test_sample_file_and_regression_file_are_not_read_as_each_other(tmp_path):
    with pytest.raises(SurrogateError, match="format"):
        load_samples(write_samples(tmp_path), regression=True)
    with pytest.raises(SurrogateError, match="format"):
        load_samples(write_regression(tmp_path))
    # the train and heldout sets written as a regression file are still no sample file
    with pytest.raises(SurrogateError, match="format"):
        load_samples(write_regression(tmp_path, small_samples))


def test_regression_file_without_rows_fails(tmp_path):
    def empty(source):
        s = regression_samples(source)
        s.rows = []
        return s
    with pytest.raises(SurrogateError, match="no rows"):
        load_samples(write_regression(tmp_path, empty), regression=True)


def test_regression_file_row_with_empty_set_fails(tmp_path):
    def unnamed(source):
        s = regression_samples(source)
        s.rows[2].set = ""
        return s
    with pytest.raises(SurrogateError, match="set ''"):
        load_samples(write_regression(tmp_path, unnamed), regression=True)


# ---------------------------------------------------------------- regression_errors


def gate_fits():
    fresh = {ARC: {name: D0 for name in TABLES}}
    return fresh, {(ARC, name): fit_table(train_rows(), name, D0, NORMS) for name in TABLES}


def test_regression_errors_per_set_are_the_heldout_errors_of_its_rows():
    fresh, fits = gate_fits()
    plan = plan_of(plan_raw(), "kit")
    review = linear_rows("review/21",
                         draw_heldout(replace(plan, heldout_seed=21), 2, INDEX_1, INDEX_2),
                         (0.8, 0.1))
    corner = linear_rows("corner", [([1.1, 0.5], [(0.1, 2.0), (0.3, 6.0)])], (0.8, 0.1))
    errors = regression_errors(fit_samples(train_rows() + heldout_rows()),
                               fit_samples(corner + review), fresh, fits)
    assert sorted(errors) == ["corner", "review/21"]
    for which, rows in (("review/21", review), ("corner", corner)):
        as_heldout = [replace(r, set="heldout") for r in rows]
        assert errors[which] == heldout_errors(fit_samples(as_heldout), fresh, fits)
        assert len(errors[which]) == len(TABLES) * len(rows)


def other_cell(s):
    s.cell = "other_pad"


def other_fresh_run(s):
    s.fresh_run_id = "rtoy-fresh-2"


def other_group(s):
    s.groups = [FIT_GROUPS[0], replace(FIT_GROUPS[1], name="vdd_ps0.300000")]


def groups_reversed(s):
    s.groups = FIT_GROUPS[::-1]


@pytest.mark.parametrize("edit", [other_cell, other_fresh_run, other_group, groups_reversed])
def test_regression_errors_refuse_a_file_of_other_samples(edit):
    fresh, fits = gate_fits()
    regression = fit_samples(linear_rows("corner", [([1.1, 0.5], [(0.1, 2.0)])], (0.8, 0.1)))
    edit(regression)
    with pytest.raises(SurrogateError, match="sample it again"):
        regression_errors(fit_samples(train_rows() + heldout_rows()), regression, fresh, fits)


def test_regression_errors_miss_a_row_6_pct_off_and_not_one_4_pct_off():
    fresh, fits = gate_fits()
    rows = (linear_rows("six", [([1.1, 0.5], [(0.2, 3.0)])], (0.8, 0.1))
            + linear_rows("four", [([1.1, 0.5], [(0.2, 3.0)])], (0.8, 0.1)))
    rows[0].values["cell_rise"] *= 1.06
    rows[1].values["cell_rise"] *= 1.04
    errors = regression_errors(fit_samples(train_rows() + heldout_rows()), fit_samples(rows),
                               fresh, fits)
    assert [e.table for e in misses(errors["six"])] == ["cell_rise"]
    assert misses(errors["four"]) == []
    assert 0.6 < max(e.ratio for e in errors["four"]) < 1

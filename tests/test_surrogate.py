"""The surrogate of the aged tables (duty_drift/surrogate.py): sampling plan, PMOS groups,
Sobol draws, OpenSTA lookup of the fresh table, the fit and the held-out gate. Pure Python:
no ngspice; the rows are made from a known linear model. The fresh fragment of the gate's
command line is tests/cases/surrogate/toy_pad_out.lib."""
import json
import math
from types import SimpleNamespace

import numpy as np
import pytest
from threadpoolctl import threadpool_limits

from duty_drift import header
from duty_drift.surrogate import (
    HIST_EDGES_PCT, TABLES, FreshTable, Group, PointError, Row, Samples, SurrogateError,
    bound_ns, draw_heldout, draw_lifetimes, draw_train, fit_table, fresh_tables, group_scales,
    groups_of, residual_features,
    heldout_errors, histogram, load_samples, main, misses, plan_of, samples_text, vector_shifts,
    worst)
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

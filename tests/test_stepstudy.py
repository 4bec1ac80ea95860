"""The step study (duty_drift/stepstudy.py) and the transient counts per arc class.

1. stepstudy.worst_deviation and stepstudy.choose on made-up studies
   (tests/cases/stepstudy/deviations.toml, choose.toml), every ratio worked out by hand, with
   kit-median changes written by hand (rule (b): at most MEDIAN_POINTS, 0.1 point, either sign);
   stepstudy.table_medians and stepstudy.median_changes on runs made of the kit Liberty's own
   sg13g2_IOPadOut4mA c2p->pad tables times a factor per run; stepstudy.run's checks of the
   ladder, the reference count and --jobs, before any kit or ngspice work; stepstudy.read_chosen
   on the CSVs of tests/cases/stepstudy/.
2. characterise.step_class on the real pad files; characterise.steps_per_stop on a kit without
   counts (the made-up kit nokit).
3. kit.load_kit on [transient.steps_per_stop] tables edited from kits/ihp-sg13g2.toml.
4. kits/ihp-sg13g2.toml's counts against the committed study, reports/step-study.csv;
   kits/sky130.toml's against reports/step-study-sky130.csv, which regenerates from its
   committed study records; each unmet class's pending row. stepstudy.choose takes the
   cheapest count that meets both rules (the least N of equal seconds).
5. (ngspice) one grid point of each arc class at ref, characterise.sweep with the kit's count
   and with 4 times it: every table value within 0.5% or 0.2 ps, the larger.
6. A study on a subset of the kit's grid, and the points a stopped session leaves unsettled:
   stepstudy._subset; stepstudy.run's check of the slews and loads of sky130 gpiov2 OUT-PAD,
   before any ngspice work; stepstudy._one on a session that ngspice stops; stepstudy.settled
   (tests/cases/stepstudy/settled.toml); stepstudy.choose_all with an unsettled point and with
   the reference count per class; stepstudy.table_medians on a subset of the kit's grid of
   sg13g2_IOPadOut4mA c2p->pad, a factor per point worked out by hand.

The share bound of the study: 0.5% of the finer run's value or 0.2 ps, the larger (a tenth of
signoff's arc bound, signoff/sg13g2_pads.limits.toml: 5% or 2 ps); 0.5% is the larger above
40 ps. A ratio is |coarse - fine| / that bound; 1 is the bound.
"""
import copy
import math
import re
import tomllib
from pathlib import Path

import pytest

from duty_drift import characterise, header, kit as kitmod, kitmedian, spice, stepstudy
from duty_drift.agepoint import Corner
from duty_drift.characterise import CharError
from duty_drift.kit import ConfigError, Kit
from duty_drift.stepstudy import StudyError
from tests.benches import make_benches
from tests.casefile import case_path, case_toml

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
OUT4 = "sg13g2_IOPadOut4mA"
PADIN = "sg13g2_IOPadIn"
TRI16 = "sg13g2_IOPadTriOut16mA"
INOUT30 = "sg13g2_IOPadInOut30mA"
SHARE_PCT, SHARE_NS = 0.5, 0.0002       # the study's bound: 0.5% or 0.2 ps, the larger
DEVIATIONS = "stepstudy/deviations.toml"
CHOOSE = "stepstudy/choose.toml"


def test_share_bound_is_a_tenth_of_signoffs_arc_bound():
    # signoff's arc bound is 5% or 2 ps (characterise.ARC_PCT, ARC_NS); a tenth: 0.5%, 0.2 ps
    assert (stepstudy.SHARE_PCT, stepstudy.SHARE_NS) == (SHARE_PCT, SHARE_NS)
    assert (characterise.ARC_PCT / 10, characterise.ARC_NS / 10) == (SHARE_PCT, SHARE_NS)


# 1. worst_deviation

def _pair(name: str) -> tuple[dict, dict]:
    case = case_toml(DEVIATIONS)
    assert name in case, f"tests/cases/{DEVIATIONS} has no [{name}]"
    return case[name]["coarse"], case[name]["fine"]


# case, hand ratio, point, table (tests/cases/stepstudy/deviations.toml states each case)
HAND_WORST = {
    # fine 1 ns: 0.5% (5 ps) is the larger; 4.9 / 5 and 5.1 / 5
    "pct_inside": (0.98, "0.17,3", "cell_rise"),
    "pct_past": (1.02, "0.17,3", "cell_rise"),
    # of the finer value: 4.98 ps / (0.005 * 0.99502 ns = 4.9751 ps) = 1.000985; swapped,
    # 4.98 / 5 = 0.996
    "pct_of_fine_past": (4.98 / 4.9751, "0.17,3", "cell_rise"),
    "pct_of_fine_inside": (0.996, "0.17,3", "cell_rise"),
    # fine 20 ps: 0.5% is 0.1 ps, 0.2 ps the larger; 0.19 / 0.2 and 0.21 / 0.2
    "ps_inside": (0.95, "0.48,0.096", "cell_rise"),
    "ps_past": (1.05, "0.48,0.096", "cell_rise"),
    # 0.17,1: 4 ps / 5 ps = 0.8 before 0.17,3: 5 ps / 10 ps = 0.5
    "first_point_worse": (0.8, "0.17,1", "cell_rise"),
    # 0.17,1: 2.5 ps / 5 ps = 0.5 before 0.17,3: 8 ps / 10 ps = 0.8
    "second_point_worse": (0.8, "0.17,3", "cell_rise"),
    # cell_rise 4 ps / 5 ps = 0.8 before fall_transition 1.5 ps / 2.5 ps = 0.6
    "first_table_worse": (0.8, "0.17,3", "cell_rise"),
    # cell_rise 2 ps / 5 ps = 0.4 before fall_transition 2 ps / 2.5 ps = 0.8
    "later_table_worse": (0.8, "0.17,3", "fall_transition"),
}


@pytest.mark.parametrize("name", HAND_WORST)
def test_worst_deviation_hand_values(name):
    ratio, point, table = HAND_WORST[name]
    coarse, fine = _pair(name)
    got = stepstudy.worst_deviation(coarse, fine)
    assert got["ratio"] == pytest.approx(ratio, rel=1e-9), name
    assert (got["point"], got["table"]) == (point, table), name
    assert (got["coarse"], got["fine"]) == (coarse[point][table], fine[point][table])


@pytest.mark.parametrize("inside, past", [("pct_inside", "pct_past"), ("ps_inside", "ps_past"),
                                          ("pct_of_fine_inside", "pct_of_fine_past")])
def test_worst_deviation_either_side_of_the_bound(inside, past):
    assert stepstudy.worst_deviation(*_pair(inside))["ratio"] < 1.0
    assert stepstudy.worst_deviation(*_pair(past))["ratio"] > 1.0


def test_ps_floor_passes_what_0p5_percent_alone_would_refuse():
    # ps_inside: 0.19 ps at 20 ps is 0.95% of the value, past 0.5% alone
    coarse, fine = _pair("ps_inside")
    c, f = coarse["0.48,0.096"]["cell_rise"], fine["0.48,0.096"]["cell_rise"]
    assert abs(c - f) / abs(f) * 100 == pytest.approx(0.95, rel=1e-9)
    assert stepstudy.worst_deviation(coarse, fine)["ratio"] <= 1.0


@pytest.mark.parametrize("name, match", [
    ("point_missing_in_fine", "different points"),
    ("point_missing_in_coarse", "different points"),
    ("table_missing", "no fall_transition"),
    ("garbled_value", "cell_fall values .* are not finite numbers"),
    ("empty_runs", "no point"),
    ("empty_coarse_run", "different points"),
])
def test_worst_deviation_refuses(name, match):
    with pytest.raises(StudyError, match=match):
        stepstudy.worst_deviation(*_pair(name))


def test_worst_deviation_refuses_nan():
    with pytest.raises(StudyError):
        stepstudy.worst_deviation(*_pair("nan_value"))


def test_worst_deviation_refuses_bool():
    with pytest.raises(StudyError):
        stepstudy.worst_deviation(*_pair("bool_value"))


# 1. choose

def _study() -> dict:
    return case_toml(CHOOSE)


def _change(points: float, arc: str, table: str) -> dict:
    return {"points": points, "arc": arc, "table": table}


# Pairs by hand (tests/cases/stepstudy/choose.toml), ratio at N = 32 and at N = 128:
#   core_to_pad         cell_rise 1.0100, 1.0010, 1.0000: 9 ps / 5.005 ps = 1.798202 (past),
#                       1 ps / 5 ps = 0.2                                         -> 128
#   three_state_enable  fall_transition 0.7600, 0.7520, 0.7510: 8 ps / 3.76 ps = 2.127660 (past),
#                       1 ps / 3.755 ps = 0.266312                                -> 128
#   three_state_disable rise_transition 30.15, 30.05, 30.00 ps (0.2 ps the bound):
#                       0.1 / 0.2 = 0.5, 0.05 / 0.2 = 0.25                        -> 32
#   pad_to_core         cell_rise 0.5003, 0.5001, 0.5000: 0.2 ps / 2.5005 ps = 0.079984,
#                       0.1 ps / 2.5 ps = 0.04                                    -> 32
HAND_CHOSEN = {"core_to_pad": 128, "three_state_enable": 128, "three_state_disable": 32,
               "pad_to_core": 32}
HAND_PAIRS = {
    "core_to_pad": {32: (9 / 5.005, "c2p->pad", "cell_rise"),
                    128: (0.2, "c2p->pad", "cell_rise")},
    "three_state_enable": {32: (8 / 3.76, "c2p_en->pad three_state_enable", "fall_transition"),
                           128: (1 / 3.755, "c2p_en->pad three_state_enable", "fall_transition")},
    "three_state_disable": {32: (0.5, "c2p_en->pad three_state_disable", "rise_transition"),
                            128: (0.25, "c2p_en->pad three_state_disable", "rise_transition")},
    "pad_to_core": {32: (0.2 / 2.5005, "pad->p2c", "cell_rise"),
                    128: (0.04, "pad->p2c", "cell_rise")},
}
# Kit-median changes (points, from the run at the reference 512) written by hand, every one
# within MEDIAN_POINTS (0.1): the counts are chosen by the pairs alone, HAND_CHOSEN
CHANGES_WITHIN = {
    "core_to_pad": {32: _change(0.06, "c2p->pad", "cell_rise"),
                    128: _change(0.01, "c2p->pad", "cell_rise")},
    "three_state_enable": {
        32: _change(-0.05, "c2p_en->pad three_state_enable", "fall_transition"),
        128: _change(-0.002, "c2p_en->pad three_state_enable", "fall_transition")},
    "three_state_disable": {
        32: _change(0.02, "c2p_en->pad three_state_disable", "rise_transition"),
        128: _change(0.01, "c2p_en->pad three_state_disable", "rise_transition")},
    "pad_to_core": {32: _change(0.004, "pad->p2c", "cell_rise"),
                    128: _change(0.002, "pad->p2c", "cell_rise")},
}


def _changes(points: dict[tuple[str, int], float] | None = None) -> dict:
    """CHANGES_WITHIN with the points of (class, N) replaced."""
    out = copy.deepcopy(CHANGES_WITHIN)
    for (cls, n), value in (points or {}).items():
        out[cls][n]["points"] = value
    return out


def test_median_points_is_a_tenth_of_a_point():
    assert stepstudy.MEDIAN_POINTS == 0.1


def test_choose_takes_the_least_count_that_keeps_within_the_bound():
    changes = _changes()
    chosen = stepstudy.choose(_study(), changes)
    assert {c: e["chosen"] for c, e in chosen.items()} == HAND_CHOSEN
    for cls, pairs in HAND_PAIRS.items():
        assert sorted(chosen[cls]["pairs"]) == [32, 128], cls
        for n, (ratio, arc, table) in pairs.items():
            w = chosen[cls]["pairs"][n]["worst"]
            assert w["ratio"] == pytest.approx(ratio, rel=1e-9), (cls, n)
            assert (w["arc"], w["table"]) == (arc, table), (cls, n)
            # one arc a class: user s 10, 40, 160 at 32, 128, 512
            assert (chosen[cls]["pairs"][n]["user_s"],
                    chosen[cls]["pairs"][n]["user_s_finer"]) == (10 * n / 32, 40 * n / 32)
            assert chosen[cls]["pairs"][n]["median"] == CHANGES_WITHIN[cls][n], (cls, n)


def test_choose_class_coarsest_pair_fails_next_passes():
    chosen = stepstudy.choose(_study(), _changes())
    for cls in ("core_to_pad", "three_state_enable"):
        pairs = chosen[cls]["pairs"]
        assert pairs[32]["worst"]["ratio"] > 1.0 and pairs[128]["worst"]["ratio"] <= 1.0
        assert chosen[cls]["chosen"] == 128
    # both pairs within: the least count, 32, not 128
    for cls in ("three_state_disable", "pad_to_core"):
        assert all(p["worst"]["ratio"] <= 1.0 for p in chosen[cls]["pairs"].values())
        assert chosen[cls]["chosen"] == 32


def test_choose_takes_the_worst_arc_of_a_class():
    # pad->p2c put in class core_to_pad, ahead of c2p->pad: pair 32 is c2p->pad's 1.798202
    # (pad->p2c's 0.079984 first, then replaced), pair 128 c2p->pad's 0.2 (pad->p2c 0.04);
    # user s of both arcs: 20 at 32, 80 at 128
    study = _study()
    arcs = study["arcs"]
    study["arcs"] = {"pad->p2c": {**arcs["pad->p2c"], "class": "core_to_pad"},
                     "c2p->pad": arcs["c2p->pad"]}
    chosen = stepstudy.choose(study, _changes())
    entry = chosen["core_to_pad"]
    assert entry["arcs"] == ["pad->p2c", "c2p->pad"]
    assert entry["pairs"][32]["worst"]["arc"] == "c2p->pad"
    assert entry["pairs"][32]["worst"]["ratio"] == pytest.approx(9 / 5.005, rel=1e-9)
    assert entry["pairs"][128]["worst"]["arc"] == "c2p->pad"
    assert entry["pairs"][128]["worst"]["ratio"] == pytest.approx(0.2, rel=1e-9)
    assert (entry["pairs"][32]["user_s"], entry["pairs"][128]["user_s"]) == (20.0, 80.0)
    assert entry["chosen"] == 128 and set(chosen) == {"core_to_pad"}


def test_choose_refuses_a_class_with_no_pair_within_the_bound():
    # the disable's rise_transition at 128 moved to 30.40 ps: pair 32 |30.15 - 30.40| = 0.25 ps
    # / 0.2 ps = 1.25, pair 128 |30.40 - 30.00| = 0.4 ps / 0.2 ps = 2.0; both past
    study = _study()
    runs = study["arcs"]["c2p_en->pad three_state_disable"]["runs"]
    runs["128"]["points"]["0.17,3"]["rise_transition"] = 0.03040
    with pytest.raises(StudyError, match="class three_state_disable: no count"):
        stepstudy.choose(study, _changes())


def test_choose_refuses_a_missing_run_and_an_unknown_class():
    study = _study()
    del study["arcs"]["pad->p2c"]["runs"]["512"]
    with pytest.raises(StudyError, match="pad->p2c: no run with steps 512"):
        stepstudy.choose(study, _changes())
    study = _study()
    study["arcs"]["pad->p2c"]["class"] = "core_to_core"
    with pytest.raises(StudyError, match="unknown class 'core_to_core'"):
        stepstudy.choose(study, _changes())


@pytest.mark.parametrize("name", ["point_missing_in_fine", "table_missing", "garbled_value",
                                  "empty_runs"])
def test_choose_refuses_garbled_runs(name):
    # the pad->p2c runs at 32 and 128 replaced by a refused pair of deviations.toml
    coarse, fine = _pair(name)
    study = _study()
    runs = study["arcs"]["pad->p2c"]["runs"]
    runs["32"]["points"], runs["128"]["points"] = copy.deepcopy(coarse), copy.deepcopy(fine)
    with pytest.raises(StudyError):
        stepstudy.choose(study, _changes())


# 1. choose, rule (b): the kit median at N within MEDIAN_POINTS of the reference's

# three_state_disable and pad_to_core keep both pairs within the bound (0.5, 0.25; 0.08, 0.04)
@pytest.mark.parametrize("cls", ["three_state_disable", "pad_to_core"])
@pytest.mark.parametrize("sign", [1, -1], ids=["up", "down"])
def test_choose_passes_over_a_count_whose_median_moves_past_0p1_point(cls, sign):
    changes = _changes({(cls, 32): sign * 0.1001, (cls, 128): sign * 0.0999})
    chosen = stepstudy.choose(_study(), changes)
    pairs = chosen[cls]["pairs"]
    assert pairs[32]["worst"]["ratio"] <= 1.0 and pairs[128]["worst"]["ratio"] <= 1.0
    assert pairs[32]["median"]["points"] == sign * 0.1001
    assert pairs[128]["median"]["points"] == sign * 0.0999
    assert chosen[cls]["chosen"] == 128
    # the other classes as with CHANGES_WITHIN
    assert {c: e["chosen"] for c, e in chosen.items() if c != cls} == \
        {c: n for c, n in HAND_CHOSEN.items() if c != cls}


@pytest.mark.parametrize("points", [0.1, -0.1], ids=["up", "down"])
def test_choose_takes_a_median_change_of_0p1_point(points):
    # at the bound itself: |0.1| <= 0.1, pad_to_core stays at 32
    chosen = stepstudy.choose(_study(), _changes({("pad_to_core", 32): points}))
    assert chosen["pad_to_core"]["chosen"] == 32


@pytest.mark.parametrize("points", [0.12, -0.12, math.nan], ids=["up", "down", "nan"])
def test_choose_refuses_a_median_change_of_either_sign(points):
    # at 32 only: pad_to_core falls back to 128 (change 0.002); at both pairs: no count
    chosen = stepstudy.choose(_study(), _changes({("pad_to_core", 32): points}))
    assert chosen["pad_to_core"]["chosen"] == 128
    changes = _changes({("pad_to_core", 32): points, ("pad_to_core", 128): points})
    with pytest.raises(StudyError, match=r"class pad_to_core: no count .* within 0\.1 point, "
                                         r"and the reference count 512 has no pair to keep"):
        stepstudy.choose(_study(), changes)


def test_choose_keeps_the_reference_count_of_a_class_that_no_count_meets():
    # reference 128, a rung with a pair (128, 512): pad_to_core past 0.1 point at 32 and 128 is
    # not met and keeps 128; the other classes are met at their counts as before
    study = _study()
    study["reference"] = 128
    changes = _changes({("pad_to_core", 32): 0.12, ("pad_to_core", 128): -0.12})
    chosen = stepstudy.choose(study, changes)
    assert (chosen["pad_to_core"]["chosen"], chosen["pad_to_core"]["met"]) == (128, False)
    assert all(e["met"] for c, e in chosen.items() if c != "pad_to_core")


def test_unmet_classes_of_the_committed_study_stand_on_the_pending_list():
    # every class that the committed study could not meet has its signoff/pending row, and a
    # met class has none
    pending = (ROOT / "signoff" / "pending").read_text().splitlines()
    keys = {line.split()[0] for line in pending if line.strip() and not line.startswith("#")}
    unmet = stepstudy.read_unmet(ROOT / "reports" / "step-study.csv")
    for cls in kitmod.STEP_CLASSES:
        assert (f"duty-drift:steps:{cls}" in keys) == (cls in unmet), cls
    # sky130's study, of the gpiov2's two arc classes: duty-drift:steps:sky130:<class>
    sky_unmet = stepstudy.read_unmet(ROOT / "reports" / "step-study-sky130.csv")
    for cls in stepstudy.read_chosen(ROOT / "reports" / "step-study-sky130.csv"):
        assert (f"duty-drift:steps:sky130:{cls}" in keys) == (cls in sky_unmet), cls
    assert "duty-drift:steps:sky130" not in keys


def test_read_unmet_refuses_a_garbled_met_column(tmp_path):
    bad = tmp_path / "step-study.csv"
    bad.write_text("class,steps_per_stop,met,worst_ratio,median_points,run\n"
                   "core_to_pad,125,maybe,0.2,0.0,r20261220T0000Z-000000\n")
    with pytest.raises(StudyError, match="met is not yes or no"):
        stepstudy.read_unmet(bad)


def test_choose_needs_both_rules_at_one_count():
    # core_to_pad: pair 32 past the bound (1.798) with its median within (0.06); pair 128
    # within the bound (0.2) with its median past (0.15): no count keeps both
    with pytest.raises(StudyError, match="class core_to_pad: no count"):
        stepstudy.choose(_study(), _changes({("core_to_pad", 128): 0.15}))


def test_choose_refuses_a_missing_median_change():
    changes = _changes()
    del changes["pad_to_core"][128]
    with pytest.raises(StudyError, match="class pad_to_core: no kit-median change at steps 128"):
        stepstudy.choose(_study(), changes)
    changes = _changes()
    del changes["three_state_enable"]
    with pytest.raises(StudyError, match="class three_state_enable: no kit-median change at "
                                         "steps 32"):
        stepstudy.choose(_study(), changes)
    with pytest.raises(StudyError, match="no kit-median change"):
        stepstudy.choose(_study(), {})


def test_choose_refuses_counts_given_as_strings():
    # the counts as a JSON file would give them back: "32", not 32
    changes = {cls: {str(n): c for n, c in by_n.items()} for cls, by_n in _changes().items()}
    with pytest.raises(StudyError, match="no kit-median change at steps 32"):
        stepstudy.choose(_study(), changes)


# 1. median_changes and table_medians on the kit's own tables: sg13g2_IOPadOut4mA c2p->pad

@pytest.fixture(scope="module")
def out4_kit_tables(kit):
    """The kit Liberty's four tables of sg13g2_IOPadOut4mA c2p->pad, all on one grid."""
    info = header.read_header(kit.liberty_ref, [OUT4]).cell(OUT4)
    tables = info.arc("c2p", "pad", "combinational").tables
    assert sorted(tables) == sorted(characterise.TABLES)
    first = tables["cell_rise"]
    assert first.values.shape == (first.index_1.size, first.index_2.size) == (7, 6)
    for name, t in tables.items():
        assert list(t.index_1) == list(first.index_1) and list(t.index_2) == list(first.index_2), \
            name
    return tables


def _run_at(tables: dict, factor: float) -> dict:
    """One run: at each grid point ("slew,load"), each table the kit's value times factor."""
    grid = tables["cell_rise"]
    points = {}
    for i, slew in enumerate(grid.index_1):
        for j, load in enumerate(grid.index_2):
            points[f"{float(slew):g},{float(load):g}"] = {
                name: factor * float(tables[name].values[i, j]) for name in characterise.TABLES}
    return {"user_s": 1.0, "wall_s": 1.0, "points": points}


def _out4_study(tables: dict, factors: dict[int, float]) -> dict:
    return {"kit": KIT, "cell": OUT4, "corner": "ref", "run_id": "rtest",
            "ladder": sorted(factors), "reference": 2000,
            "arcs": {"c2p->pad": {"class": "core_to_pad",
                                  "runs": {str(n): _run_at(tables, f)
                                           for n, f in factors.items()}}}}


# factors per run; each table's kit median is |factor - 1| (%) at every one of the 42 points,
# the change at 500 that median less the one at 2000 (points)
MEDIAN_CASES = {
    "up_0p2": ({500: 1.002, 2000: 1.0}, {500: 0.2, 2000: 0.0}, 0.2),
    "below_kit_0p2": ({500: 0.998, 2000: 1.0}, {500: 0.2, 2000: 0.0}, 0.2),
    "reference_off_kit": ({500: 1.001, 2000: 1.003}, {500: 0.1, 2000: 0.3}, -0.2),
}


@pytest.mark.parametrize("name", MEDIAN_CASES)
def test_median_changes_by_hand_on_the_kits_tables(name, out4_kit_tables, kit):
    factors, hand_medians, hand_change = MEDIAN_CASES[name]
    study = _out4_study(out4_kit_tables, factors)
    info = header.read_header(kit.liberty_ref, [OUT4]).cell(OUT4)
    medians = stepstudy.table_medians("c2p->pad", study["arcs"]["c2p->pad"], info)
    assert sorted(medians) == ["2000", "500"]
    for n, pct in hand_medians.items():
        assert sorted(medians[str(n)]) == sorted(characterise.TABLES)
        for table, got in medians[str(n)].items():
            assert got == pytest.approx(pct, rel=1e-9, abs=1e-12), (name, n, table)
    changes = stepstudy.median_changes(study)
    assert sorted(changes) == ["core_to_pad"] and sorted(changes["core_to_pad"]) == [500, 2000]
    at_500 = changes["core_to_pad"][500]
    assert at_500["points"] == pytest.approx(hand_change, rel=1e-9), name
    assert at_500["arc"] == "c2p->pad" and at_500["table"] in characterise.TABLES
    assert changes["core_to_pad"][2000]["points"] == 0.0


def test_median_change_of_0p2_point_is_past_rule_b(out4_kit_tables):
    # the by-hand +0.2 point at 500 against MEDIAN_POINTS
    changes = stepstudy.median_changes(_out4_study(out4_kit_tables, {500: 1.002, 2000: 1.0}))
    assert abs(changes["core_to_pad"][500]["points"]) > stepstudy.MEDIAN_POINTS


@pytest.mark.parametrize("drop", ["point", "table"])
def test_median_changes_refuses_a_run_off_the_kits_grid(drop, out4_kit_tables, kit):
    # run 500 without the grid point 0.17 ns, 3 pF, or without that point's cell_fall
    study = _out4_study(out4_kit_tables, {500: 1.002, 2000: 1.0})
    points = study["arcs"]["c2p->pad"]["runs"]["500"]["points"]
    if drop == "point":
        del points["0.17,3"]
        match = r"c2p->pad steps 500: no point 0\.17,3 of the kit's grid"
    else:
        del points["0.17,3"]["cell_fall"]
        match = r"c2p->pad steps 500: no cell_fall at point 0\.17,3"
    info = header.read_header(kit.liberty_ref, [OUT4]).cell(OUT4)
    with pytest.raises(StudyError, match=match):
        stepstudy.table_medians("c2p->pad", study["arcs"]["c2p->pad"], info)
    with pytest.raises(StudyError, match=match):
        stepstudy.median_changes(study)


def test_median_changes_refuses_a_nan_value(out4_kit_tables):
    study = _out4_study(out4_kit_tables, {500: 1.002, 2000: 1.0})
    study["arcs"]["c2p->pad"]["runs"]["500"]["points"]["0.17,3"]["cell_fall"] = math.nan
    with pytest.raises(kitmedian.KitMedianError, match="c2p->pad cell_fall: non-finite"):
        stepstudy.median_changes(study)


def test_median_changes_refuses_a_study_without_its_reference_run(out4_kit_tables):
    study = _out4_study(out4_kit_tables, {500: 1.002, 2000: 1.0})
    del study["arcs"]["c2p->pad"]["runs"]["2000"]
    with pytest.raises(StudyError, match="2000"):
        stepstudy.median_changes(study)


# 1. run's checks (ladder, reference, --jobs), before any kit or ngspice work

def _no_work(monkeypatch):
    def no_run(*args, **kwargs):
        raise AssertionError("stepstudy.run went past its checks")
    monkeypatch.setattr(stepstudy.ch, "sweep", no_run)
    monkeypatch.setattr(stepstudy, "ProcessPoolExecutor", no_run)
    monkeypatch.setattr(stepstudy, "load_kit", no_run)
    monkeypatch.setattr(stepstudy, "load_pad", no_run)


def test_ladder_and_reference_of_the_study():
    assert stepstudy.LADDER == (125, 500, 2000, 8000)
    assert stepstudy.REFERENCE == 2000 and stepstudy.REFERENCE in stepstudy.LADDER


@pytest.mark.parametrize("ladder", [[32, 100], [32], [32, 128, 511], [32, 64]])
def test_run_refuses_a_ladder_not_4_apart(ladder, tmp_path, monkeypatch):
    _no_work(monkeypatch)
    out = tmp_path / "study.json"
    with pytest.raises(StudyError, match="each 4 times the last"):
        stepstudy.run(KIT, INOUT30, "ref", ladder, 1, out, reference=32)
    assert not out.exists()


# reference None: run's default, REFERENCE (2000)
@pytest.mark.parametrize("ladder, reference, match", [
    ([125, 500], None, r"reference count 2000 is not on the ladder \[125, 500\]"),
    ([125, 500, 2000, 8000], 250, r"reference count 250 is not on the ladder"),
    ([125, 500, 2000, 8000], 32000, r"reference count 32000 is not on the ladder"),
    ([8000, 2000, 500], 125, r"reference count 125 is not on the ladder \[500, 2000, 8000\]"),
], ids=["default_off_ladder", "between_rungs", "past_the_top", "below_the_bottom"])
def test_run_refuses_a_reference_not_on_the_ladder(ladder, reference, match, tmp_path,
                                                   monkeypatch):
    _no_work(monkeypatch)
    out = tmp_path / "study.json"
    kwargs = {} if reference is None else {"reference": reference}
    with pytest.raises(StudyError, match=match):
        stepstudy.run(KIT, INOUT30, "ref", ladder, 1, out, **kwargs)
    assert not out.exists()


@pytest.mark.parametrize("ladder, reference", [([128, 32, 32], 128), ([128, 32, 32], 32),
                                               (list(stepstudy.LADDER), None)],
                         ids=["128_32_32_at_128", "128_32_32_at_32", "study_ladder_default"])
def test_run_ladder_check_passes_a_ladder_4_apart(ladder, reference, tmp_path, monkeypatch):
    # [128, 32, 32] is [32, 128]: past the ladder and reference checks, refused at --jobs 0
    _no_work(monkeypatch)
    kwargs = {} if reference is None else {"reference": reference}
    with pytest.raises(StudyError, match="--jobs"):
        stepstudy.run(KIT, INOUT30, "ref", ladder, 0, tmp_path / "study.json", **kwargs)


def test_run_command_refuses_a_reference_off_its_steps(tmp_path, monkeypatch, capsys):
    _no_work(monkeypatch)
    out = tmp_path / "study.json"
    base = ["run", "--kit", KIT, "--cell", INOUT30, "--corner", "ref", "--out", str(out)]
    assert stepstudy.main(base + ["--steps", "125,500", "--jobs", "1"]) == 2
    assert "StudyError: reference count 2000 is not on the ladder [125, 500]" in \
        capsys.readouterr().err
    assert stepstudy.main(base + ["--steps", "125,500", "--reference", "500",
                                  "--jobs", "0"]) == 2
    assert "StudyError: --jobs" in capsys.readouterr().err
    assert not out.exists()


# 1. read_chosen

def test_read_chosen_reads_the_four_classes():
    got = stepstudy.read_chosen(case_path("stepstudy/chosen_four.txt"))
    assert got == {"core_to_pad": 128, "three_state_enable": 128, "three_state_disable": 32,
                   "pad_to_core": 32}
    assert all(type(n) is int for n in got.values())


@pytest.mark.parametrize("rel, match", [
    ("stepstudy/chosen_count_not_integer.txt", "garbled row"),
    ("stepstudy/chosen_count_column_misspelt.txt", "garbled row"),
    ("stepstudy/chosen_row_cut_short.txt", "garbled row"),
    ("stepstudy/chosen_comment_only.txt", "no row"),
    ("stepstudy/chosen_header_only.txt", "no row"),
])
def test_read_chosen_refuses_garbled_and_empty(rel, match):
    with pytest.raises(StudyError, match=match):
        stepstudy.read_chosen(case_path(rel))


def test_read_chosen_refuses_an_empty_file(tmp_path):
    empty = tmp_path / "step-study.csv"
    empty.write_text("")
    with pytest.raises(StudyError, match="no row"):
        stepstudy.read_chosen(empty)


# a class named twice (128, then 2000), a class not in kit.STEP_CLASSES, a count of 0
@pytest.mark.parametrize("rel", ["stepstudy/chosen_class_twice.txt",
                                 "stepstudy/chosen_unknown_class.txt",
                                 "stepstudy/chosen_count_below_1.txt"])
def test_read_chosen_refuses_rows_no_kit_takes(rel):
    with pytest.raises(StudyError):
        stepstudy.read_chosen(case_path(rel))


# 2. step_class on the real pad files, steps_per_stop without a count

@pytest.fixture(scope="module")
def kit():
    return kitmod.load_kit(KIT)


def _arc(pad, related_pin, pin, timing_type="combinational"):
    (arc,) = [a for a in pad.arcs if (a["related_pin"], a["pin"], a["timing_type"])
              == (related_pin, pin, timing_type)]
    return arc


# by hand from the pad files and the kit's supplies (vdd 1.2 V, iovdd 3.3 V): c2p (vdd) -> pad
# (iovdd) rises in supply, core_to_pad; pad (iovdd) -> p2c (vdd) falls, pad_to_core; the
# three-state arcs are their timing_type
HAND_CLASSES = [
    (OUT4, ("c2p", "pad", "combinational"), "core_to_pad"),
    (PADIN, ("pad", "p2c", "combinational"), "pad_to_core"),
    (INOUT30, ("c2p", "pad", "combinational"), "core_to_pad"),
    (INOUT30, ("c2p_en", "pad", "three_state_enable"), "three_state_enable"),
    (INOUT30, ("c2p_en", "pad", "three_state_disable"), "three_state_disable"),
    (INOUT30, ("pad", "p2c", "combinational"), "pad_to_core"),
]


@pytest.mark.parametrize("cell, ends, cls", HAND_CLASSES,
                         ids=[f"{c}-{'-'.join(e)}" for c, e, _ in HAND_CLASSES])
def test_step_class_by_hand(kit, cell, ends, cls):
    assert (kit.supplies["vdd"], kit.supplies["iovdd"]) == (1.2, 3.3)
    pad = kitmod.load_pad(KIT, cell)
    assert characterise.step_class(kit, pad, _arc(pad, *ends)) == cls


def test_inout30_arcs_are_the_four_classes(kit):
    pad = kitmod.load_pad(KIT, INOUT30)
    assert len(pad.arcs) == 4
    assert sorted(characterise.step_class(kit, pad, a) for a in pad.arcs) == \
        sorted(kitmod.STEP_CLASSES)


def _nokit_kit(steps):
    return Kit(name="nokit", raw={}, cell_spice="", liberty_ref="", diode_models="",
               model_dir="", models=[], osdi=[], process="tt",
               supplies={"vdd": 1.2, "iovdd": 3.3, "vss": 0.0, "iovss": 0.0},
               substrate="iovss", devices={}, spice_options="", steps_per_stop=steps)


@pytest.mark.parametrize("ends, cls", [(e, c) for _, e, c in HAND_CLASSES[2:]],
                         ids=[c for _, _, c in HAND_CLASSES[2:]])
def test_steps_per_stop_without_a_count_names_the_class(ends, cls):
    pad = kitmod.load_pad(KIT, INOUT30)
    arc = _arc(pad, *ends)
    with pytest.raises(CharError, match=rf"kit nokit: no transient\.steps_per_stop\.{cls} "):
        characterise.steps_per_stop(_nokit_kit({}), pad, arc)
    # the other three classes at 500: this one still has none
    others = {c: 500 for c in kitmod.STEP_CLASSES if c != cls}
    with pytest.raises(CharError, match=rf"steps_per_stop\.{cls} "):
        characterise.steps_per_stop(_nokit_kit(others), pad, arc)
    assert characterise.steps_per_stop(_nokit_kit({cls: 500}), pad, arc) == 500


@pytest.mark.parametrize("ends", [e for _, e, _ in HAND_CLASSES[2:]],
                         ids=[c for _, _, c in HAND_CLASSES[2:]])
def test_sweep_without_a_count_raises_before_ngspice(ends, tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda *a, **k: pytest.fail("ngspice was run"))
    pad = kitmod.load_pad(KIT, INOUT30)
    with pytest.raises(CharError, match="no transient.steps_per_stop"):
        characterise.sweep(_nokit_kit({}), pad, _arc(pad, *ends), None, Path("nokit.sp"),
                           Corner("nokit", 298.15, 0.0), None,
                           [characterise.Point(0.17, 3.0)], tmp_path / "run", 0.1586)
    assert not (tmp_path / "run").exists()


# 3. kit loading: [transient.steps_per_stop] of kits/ihp-sg13g2.toml with one line edited

def _nokit_text(old: str | None = None, new: str | None = None) -> str:
    """kits/ihp-sg13g2.toml named nokit, with the line matching `old` (a whole-line regex)
    replaced by `new`; each edit must hit exactly one line."""
    text = (ROOT / "kits" / f"{KIT}.toml").read_text()
    text, n = re.subn(r'^name = "ihp-sg13g2"$', 'name = "nokit"', text, flags=re.M)
    assert n == 1, "kits/ihp-sg13g2.toml: no single name line"
    if old is not None:
        text, n = re.subn(old, new, text, flags=re.M)
        assert n == 1, f"kits/ihp-sg13g2.toml: {old!r} matches {n} lines"
    return text


def _load_nokit(tmp_path, monkeypatch, text: str) -> Kit:
    (tmp_path / "kits").mkdir(exist_ok=True)
    (tmp_path / "kits" / "nokit.toml").write_text(text)
    monkeypatch.setattr(kitmod, "ROOT", tmp_path)
    return kitmod.load_kit("nokit")


CORE_TO_PAD_LINE = r"^core_to_pad = .*$"


def test_kit_copy_loads_with_the_kits_counts(kit, tmp_path, monkeypatch):
    got = _load_nokit(tmp_path, monkeypatch, _nokit_text())
    assert got.steps_per_stop == kit.steps_per_stop
    assert set(got.steps_per_stop) == set(kitmod.STEP_CLASSES)


def test_kit_takes_a_count_of_1(tmp_path, monkeypatch):
    got = _load_nokit(tmp_path, monkeypatch, _nokit_text(CORE_TO_PAD_LINE, "core_to_pad = 1"))
    assert got.steps_per_stop["core_to_pad"] == 1.0


@pytest.mark.parametrize("new, match", [
    ("core_to_pad = 0.999", r"transient\.steps_per_stop\.core_to_pad: 0\.999 is not a count"),
    ("core_to_pad = 0", r"transient\.steps_per_stop\.core_to_pad: 0 is not a count"),
    ("core_to_pad = -2000", r"transient\.steps_per_stop\.core_to_pad: -2000 is not a count"),
    ("core_to_pad = nan", r"transient\.steps_per_stop\.core_to_pad: nan is not a count"),
    ("core_to_pad = true", r"transient\.steps_per_stop\.core_to_pad: True is not a count"),
    ('core_to_pad = "2000"', r"transient\.steps_per_stop\.core_to_pad: '2000' is not a count"),
    ("core_to_core = 2000", r"transient\.steps_per_stop: unknown key\(s\) \['core_to_core'\]"),
], ids=["below_1", "zero", "negative", "nan", "bool", "string", "unknown_class"])
def test_kit_refuses_a_bad_count(new, match, tmp_path, monkeypatch):
    with pytest.raises(ConfigError, match=match):
        _load_nokit(tmp_path, monkeypatch, _nokit_text(CORE_TO_PAD_LINE, new))


def test_kit_refuses_a_misspelt_transient_table(tmp_path, monkeypatch):
    text = _nokit_text(r"^\[transient\.steps_per_stop\]$", "[transient.step_per_stop]")
    with pytest.raises(ConfigError, match=r"transient: unknown key\(s\) \['step_per_stop'\]"):
        _load_nokit(tmp_path, monkeypatch, text)


def test_kit_refuses_an_infinite_count(tmp_path, monkeypatch):
    with pytest.raises(ConfigError, match="core_to_pad"):
        _load_nokit(tmp_path, monkeypatch, _nokit_text(CORE_TO_PAD_LINE, "core_to_pad = inf"))


# 4. the kit's counts are the study's

STUDY_CSV = ROOT / "reports" / "step-study.csv"


def test_kit_counts_are_the_studys():
    """kits/ihp-sg13g2.toml [transient.steps_per_stop] against reports/step-study.csv, class by
    class (fails while the study's CSV is not committed)."""
    assert STUDY_CSV.is_file(), "reports/step-study.csv is missing: the step study's chosen " \
        "counts are not committed"
    chosen = stepstudy.read_chosen(STUDY_CSV)
    with open(ROOT / "kits" / f"{KIT}.toml", "rb") as fh:
        in_kit = tomllib.load(fh)["transient"]["steps_per_stop"]
    print(f"\nkits/{KIT}.toml {in_kit}; reports/step-study.csv {chosen}")
    for cls in kitmod.STEP_CLASSES:
        assert cls in in_kit, f"kits/{KIT}.toml has no steps_per_stop.{cls}"
        assert cls in chosen, f"reports/step-study.csv has no {cls}"
        assert in_kit[cls] == chosen[cls], (cls, in_kit[cls], chosen[cls])
    assert set(in_kit) == set(chosen) == set(kitmod.STEP_CLASSES)


def test_sky130_counts_are_the_studys():
    """kits/sky130.toml [transient.steps_per_stop] against reports/step-study-sky130.csv: the
    gpiov2's two arc classes, core_to_pad and pad_to_core."""
    chosen = stepstudy.read_chosen(ROOT / "reports" / "step-study-sky130.csv")
    with open(ROOT / "kits" / "sky130.toml", "rb") as fh:
        in_kit = tomllib.load(fh)["transient"]["steps_per_stop"]
    assert in_kit == chosen == {"core_to_pad": 500, "pad_to_core": 1000}


# 5. (ngspice) the kit's count against 4 times it, one grid point an arc class, at ref

@pytest.fixture(scope="module")
def benches(kit, tmp_path_factory):
    """Netlists at ref as the characterisation writes them, in tmp_path (BUILD patched)."""
    out = make_benches(kit, (OUT4, PADIN, TRI16), tmp_path_factory.mktemp("stepstudy"))
    assert all(b.corner.temp_k == 298.15 and b.corner.lifetime_s == 0.0 for b in out.values())
    return out


# sg13g2_IOPadTriOut16mA's pad with the driver off at ref: the mean of rise 0.15873 and fall
# 0.158448 pF (tests/test_three_state.py C_PAD_PF)
C_PAD_PF = 0.1586
# class, cell, (related_pin, pin, timing_type), (slew ns, load pF), c_pad_pf
STEP_POINTS = [
    ("core_to_pad", OUT4, ("c2p", "pad", "combinational"), (0.17, 3.0), None),
    ("pad_to_core", PADIN, ("pad", "p2c", "combinational"), (0.48, 0.096), None),
    ("three_state_enable", TRI16, ("c2p_en", "pad", "three_state_enable"), (0.17, 3.0), None),
    ("three_state_disable", TRI16, ("c2p_en", "pad", "three_state_disable"), (0.17, 3.0),
     C_PAD_PF),
]
TRAN = re.compile(r"^tran (\S+)n (\S+)n 0 (\S+)n$", re.M)


def _tran_counts(folder: Path, deck: str) -> list[float]:
    """Stop time over max step of every tran line of the deck that ran in folder."""
    lines = TRAN.findall((folder / deck).read_text())
    assert lines, f"{folder / deck}: no tran line"
    return [float(stop) / float(tmax) for _, stop, tmax in lines]


@pytest.mark.ngspice
@pytest.mark.parametrize("cls, cell, ends, point, c_pad_pf", STEP_POINTS,
                         ids=[p[0] for p in STEP_POINTS])
def test_kit_count_agrees_with_4_times_it(kit, benches, cls, cell, ends, point, c_pad_pf):
    b = benches[cell]
    arc = _arc(b.pad, *ends)
    assert characterise.step_class(kit, b.pad, arc) == cls
    i1, i2 = characterise.arc_grid(b.kit_header, cell, *ends)
    assert point[0] in i1 and point[1] in i2, f"{point} is not a grid point of {cell} {ends}"
    count = kit.steps_per_stop[cls]
    deck = "delay_slew.sp" if ends[2] == "combinational" else "three_state.sp"
    vals = {}
    for label, steps in (("kit", None), ("4x", 4 * count)):
        folder = b.base / f"{cls}-{label}"
        got = characterise.sweep(kit, b.pad, arc, b.prep, b.netlist, b.corner, b.th,
                                 [characterise.Point(*point)], folder, c_pad_pf, steps)
        cost = got.pop("_cost")
        vals[label] = (got[point], cost)
        # the deck's max step is the stop time over the count (4 significant figures)
        for n in _tran_counts(folder, deck):
            assert n == pytest.approx(steps or count, rel=1e-3), (label, n)
    (ours, cost_n), (fine, cost_4n) = vals["kit"], vals["4x"]
    print(f"\n{cell} {characterise.arc_key(arc)} ref, slew {point[0]} ns load {point[1]} pF, "
          f"steps_per_stop {count:g} / {4 * count:g} (ngspice user {cost_n['user_s']:.1f} / "
          f"{cost_4n['user_s']:.1f} s):")
    misses = []
    for table in characterise.TABLES:
        bound = max(SHARE_PCT / 100 * abs(fine[table]), SHARE_NS)
        dev = ours[table] - fine[table]
        print(f"  {table} {ours[table] * 1e3:.4f} / {fine[table] * 1e3:.4f} ps "
              f"({dev * 1e3:+.4f} ps, {abs(dev) / bound:.3f} of the bound)")
        if not abs(dev) <= bound:
            misses.append(table)
    assert not misses, f"{cls}: {misses} past 0.5% or 0.2 ps of the run with 4 times the count"


# choose_all: several studies, one a pad

def _second_pad_study(ladder=(32, 128, 512)) -> dict:
    """The case study as a second pad's, with its core_to_pad arc only, on the given rungs."""
    study = _study()
    study["cell"] = "sg13g2_IOPadOut4mA"
    study["ladder"] = list(ladder)
    arc = study["arcs"]["c2p->pad"]
    arc["runs"] = {k: v for k, v in arc["runs"].items() if int(k) in ladder}
    study["arcs"] = {"c2p->pad": arc}
    return study


def test_choose_all_takes_the_worst_arc_over_the_pads():
    # at 128 the first pad's core_to_pad median moves 0.01 point, the second pad's 0.05: the
    # pair carries the second's, in both orders of the studies; 128 is chosen (32 is past (a))
    second = _second_pad_study()
    second_changes = {"core_to_pad": {32: _change(0.0, "c2p->pad", "cell_rise"),
                                      128: _change(0.05, "c2p->pad", "cell_rise")}}
    for studies, changes in (([_study(), second], [_changes(), second_changes]),
                             ([second, _study()], [second_changes, _changes()])):
        entry = stepstudy.choose_all(studies, changes)["core_to_pad"]
        assert sorted(entry["arcs"]) == ["sg13g2_IOPadInOut30mA c2p->pad",
                                         "sg13g2_IOPadOut4mA c2p->pad"]
        assert entry["pairs"][128]["median"]["points"] == 0.05
        assert entry["pairs"][128]["median"]["arc"] == "sg13g2_IOPadOut4mA c2p->pad"
        assert entry["pairs"][128]["arcs"] == 2 and entry["chosen"] == 128


def test_choose_all_past_rule_b_on_one_pad_is_past_for_the_class():
    # the second pad moves 0.15 point at 128: no count meets both rules for core_to_pad, and
    # the case's reference (512) has no pair to keep
    second = _second_pad_study()
    second_changes = {"core_to_pad": {32: _change(0.0, "c2p->pad", "cell_rise"),
                                      128: _change(0.15, "c2p->pad", "cell_rise")}}
    with pytest.raises(StudyError, match="class core_to_pad: no count"):
        stepstudy.choose_all([_study(), second], [_changes(), second_changes])


def test_choose_all_judges_a_count_only_where_every_arc_ran_it():
    # the second pad ran 128 and 512 only: N = 32 is not judged for core_to_pad, although the
    # first pad's pair at 32 would be within both rules once its cell_rise agrees
    first = _study()
    first["arcs"]["c2p->pad"]["runs"]["32"]["points"]["0.17,3"]["cell_rise"] = 1.0010
    second = _second_pad_study((128, 512))
    second_changes = {"core_to_pad": {128: _change(0.0, "c2p->pad", "cell_rise")}}
    alone = stepstudy.choose(first, _changes())
    assert alone["core_to_pad"]["chosen"] == 32
    both = stepstudy.choose_all([first, second], [_changes(), second_changes])
    assert both["core_to_pad"]["pairs"][32]["arcs"] == 1
    assert both["core_to_pad"]["chosen"] == 128


def test_choose_all_refuses_studies_of_different_references():
    second = _second_pad_study()
    second["reference"] = 128
    with pytest.raises(StudyError, match="different reference counts"):
        stepstudy.choose_all([_study(), second], [_changes(), _changes()])


# 6. _subset of the kit's grid

SKY130 = "sky130"
GPIO = "sky130_fd_io__top_gpiov2"
SETTLED = "stepstudy/settled.toml"
STOPPED = "delay_slew.sp: doAnalyses: TRAN:  Timestep too small; trouble with node pad"


@pytest.fixture(scope="module")
def gpio_grid():
    """The kit's slews and loads of sky130 gpiov2 OUT-PAD."""
    sky = kitmod.load_kit(SKY130)
    (arc,) = characterise.pad_arcs(kitmod.load_pad(SKY130, GPIO), ["OUT-PAD"])
    kit_header = header.read_header(sky.liberty_ref, [GPIO])
    return characterise.arc_grid(kit_header, GPIO, arc["related_pin"], arc["pin"],
                                 arc["timing_type"], arc.get("when"))


def test_subset_takes_values_on_the_grid(gpio_grid):
    slews, _ = gpio_grid
    assert stepstudy._subset(None, slews, "slews", "OUT->PAD") == slews
    # sort and drop the repeat
    assert stepstudy._subset([slews[6], slews[1], slews[1]], slews, "slews", "OUT->PAD") == \
        [slews[1], slews[6]]
    # a hair inside rel_tol 1e-9: the grid's value
    assert stepstudy._subset([slews[1] * (1 + 1e-10)], slews, "slews", "OUT->PAD") == [slews[1]]


@pytest.mark.parametrize("relative", [2e-9, -2e-9, 1e-6], ids=["just_past", "just_below",
                                                                "a_hair_past"])
def test_subset_refuses_a_value_off_the_grid(relative, gpio_grid):
    _, loads = gpio_grid
    with pytest.raises(StudyError, match=r"OUT->PAD: loads \[.*\] are not on the kit's grid"):
        stepstudy._subset([loads[0], loads[3] * (1 + relative)], loads, "loads", "OUT->PAD")


def test_subset_refuses_an_empty_list(gpio_grid):
    with pytest.raises(StudyError, match="OUT->PAD: an empty list of slews"):
        stepstudy._subset([], gpio_grid[0], "slews", "OUT->PAD")


# 6. run's check of the slews and loads, before any ngspice work

def _no_ngspice(monkeypatch):
    def no_run(*args, **kwargs):
        raise AssertionError("stepstudy.run went past its checks")
    monkeypatch.setattr(stepstudy.ch, "sweep", no_run)
    monkeypatch.setattr(stepstudy.ch, "pin_capacitance", no_run)
    monkeypatch.setattr(stepstudy, "ProcessPoolExecutor", no_run)


# a slew a hair past the grid's 0.26 ns, a load a hair below its 551.117 pF
@pytest.mark.parametrize("axis, index, relative", [("slews", 1, 1e-6), ("loads", 6, -1e-6)])
def test_run_refuses_a_value_off_the_kits_grid(axis, index, relative, gpio_grid, tmp_path,
                                               monkeypatch):
    _no_ngspice(monkeypatch)
    grid = dict(zip(("slews", "loads"), gpio_grid))[axis]
    out = tmp_path / "study.json"
    with pytest.raises(StudyError, match=rf"OUT->PAD: {axis} \[.*\] are not on the kit's grid"):
        stepstudy.run(SKY130, GPIO, "ref", [125, 500], 1, out, reference=125,
                      arcs=["OUT-PAD"], **{axis: [grid[0], grid[index] * (1 + relative)]})
    assert not out.exists()


def test_run_refuses_an_empty_list_of_loads(tmp_path, monkeypatch):
    _no_ngspice(monkeypatch)
    with pytest.raises(StudyError, match="OUT->PAD: an empty list of loads"):
        stepstudy.run(SKY130, GPIO, "ref", [125, 500], 1, tmp_path / "study.json",
                      reference=125, arcs=["OUT-PAD"], loads=[])


def test_run_takes_a_subset_on_the_kits_grid(gpio_grid, tmp_path, monkeypatch):
    # pass the check, then stop at the pool
    _no_ngspice(monkeypatch)
    slews, loads = gpio_grid
    with pytest.raises(AssertionError, match="went past its checks"):
        stepstudy.run(SKY130, GPIO, "ref", [125, 500], 1, tmp_path / "study.json",
                      reference=125, arcs=["OUT-PAD"], slews=[slews[1]], loads=loads[:2])


# 6. _one: a session that ngspice stops

def _row_job(tmp_path: Path, loads: list[float]) -> stepstudy.Session:
    netlist_file = ROOT / "build" / "netlists" / "ref" / f"{OUT4}.sp"
    assert netlist_file.is_file(), f"{netlist_file}: missing: run make netlists first"
    return stepstudy.Session(KIT, OUT4, "ref", 0, 500, str(netlist_file), None,
                             str(tmp_path / "row"), 0.17, loads)


def test_one_returns_a_stopped_row_as_failed(out4_kit_tables, tmp_path, monkeypatch):
    def stopped(*args, **kwargs):
        raise spice.SpiceError(STOPPED)
    monkeypatch.setattr(stepstudy.ch, "sweep", stopped)
    loads = [float(load) for load in out4_kit_tables["cell_rise"].index_2]
    arc_name, steps, got = stepstudy._one(_row_job(tmp_path, loads))
    assert (arc_name, steps) == ("c2p->pad", 500)
    assert got["points"] == {} and got["wall_s"] is None and got["user_s"] >= 0
    # every load of the row, 1 to 10 pF
    assert got["failed"] == {f"0.17,{load}": STOPPED for load in (1, 2, 3, 4, 7, 10)}


def test_one_returns_a_settled_row_as_points(tmp_path, monkeypatch):
    def settled_row(kit, pad, arc, prep, netlist_file, corner, th, points, *rest):
        return {(point.slew, point.load): {"cell_rise": point.load} for point in points} | \
            {"_cost": {"user_s": 2.0, "wall_s": 3.0}}
    monkeypatch.setattr(stepstudy.ch, "sweep", settled_row)
    _, _, got = stepstudy._one(_row_job(tmp_path, [1.0, 3.0]))
    assert got == {"user_s": 2.0, "wall_s": 3.0, "failed": {},
                   "points": {"0.17,1": {"cell_rise": 1.0}, "0.17,3": {"cell_rise": 3.0}}}


# 6. settled

def _settled_pair(name: str) -> tuple[dict, dict]:
    case = case_toml(SETTLED)
    assert name in case, f"tests/cases/{SETTLED} has no [{name}]"
    return case[name]["coarse"], case[name]["fine"]


# case, the point settled in both, the failed point
@pytest.mark.parametrize("name, both, failed", [("fine_failed", "0.17,1", "0.17,3"),
                                                ("coarse_failed", "0.17,3", "0.17,1")])
def test_settled_leaves_out_a_failed_point(name, both, failed):
    coarse, fine = _settled_pair(name)
    got_coarse, got_fine, got_failed = stepstudy.settled("c2p->pad", coarse, fine)
    assert got_coarse == {both: coarse["points"][both]}
    assert got_fine == {both: fine["points"][both]}
    assert got_failed == {failed: STOPPED}
    # fine_failed 0.17,1: 4 ps / 5 ps = 0.8; coarse_failed 0.17,3: 5 ps / 10 ps = 0.5
    ratio = stepstudy.worst_deviation(got_coarse, got_fine)["ratio"]
    assert ratio == pytest.approx({"fine_failed": 0.8, "coarse_failed": 0.5}[name], rel=1e-9)


@pytest.mark.parametrize("name", ["settled_point_missing_in_fine",
                                  "failed_point_missing_in_coarse"])
def test_settled_refuses_runs_of_different_points(name):
    with pytest.raises(StudyError, match=r"c2p->pad steps 500 and 2000: the runs hold "
                                         r"different points: \['0\.17,3'\]"):
        stepstudy.settled("c2p->pad steps 500 and 2000", *_settled_pair(name))


# 6. choose_all with an unsettled point

def _unsettled_at_512(study: dict, point: str = "0.48,0.2") -> dict:
    """pad->p2c with a second point, equal to its first, that the run at 512 left unsettled
    (the point of the case itself where point is 0.48,0.096)."""
    runs = study["arcs"]["pad->p2c"]["runs"]
    for run in runs.values():
        run["points"][point] = dict(run["points"]["0.48,0.096"])
        run["failed"] = {}
    del runs["512"]["points"][point]
    runs["512"]["failed"][point] = STOPPED
    return study


def test_choose_passes_over_a_pair_with_an_unsettled_point():
    # pair 128 at its settled point 0.48,0.096: 0.1 ps / 2.5 ps = 0.04, within, but unsettled;
    # pair 32 settled both points (0.079984) and is chosen
    entry = stepstudy.choose(_unsettled_at_512(_study()), _changes())["pad_to_core"]
    assert entry["pairs"][128]["unsettled"] == {"pad->p2c 0.48,0.2": STOPPED}
    assert entry["pairs"][128]["worst"]["ratio"] == pytest.approx(0.04, rel=1e-9)
    assert entry["pairs"][32]["unsettled"] == {}
    assert (entry["chosen"], entry["met"]) == (32, True)


def test_choose_keeps_the_reference_where_the_only_pair_in_rule_b_is_unsettled():
    # pair 32 past rule (b) (0.12 point): settled, pair 128 is met; unsettled, no pair is met
    # and pad_to_core keeps the reference 128
    changes = _changes({("pad_to_core", 32): 0.12})
    study = _study()
    study["reference"] = 128
    entry = stepstudy.choose(study, changes)["pad_to_core"]
    assert (entry["chosen"], entry["met"]) == (128, True)
    entry = stepstudy.choose(_unsettled_at_512(study), changes)["pad_to_core"]
    assert (entry["chosen"], entry["met"]) == (128, False)


def test_choose_pair_with_no_settled_point_is_not_met():
    # the run at 512 stopped at the case's only point: pair 128 has no ratio
    study = _unsettled_at_512(_study(), "0.48,0.096")
    entry = stepstudy.choose(study, _changes())["pad_to_core"]
    assert entry["pairs"][128]["worst"]["ratio"] == math.inf
    assert entry["pairs"][128]["unsettled"] == {"pad->p2c 0.48,0.096": STOPPED}
    assert (entry["chosen"], entry["met"]) == (32, True)


# 6. choose_all: the reference count per class

def _one_class_study(arc_name: str, cell: str, reference: int) -> dict:
    study = _study()
    study["arcs"] = {arc_name: study["arcs"][arc_name]}
    study["cell"], study["reference"] = cell, reference
    return study


def test_choose_all_keeps_each_classs_own_reference():
    # core_to_pad: pair 32 past (a) (1.798), pair 128 past (b) (0.15): keeps 128;
    # pad_to_core: both pairs past (b) (0.12): keeps 32
    first = _one_class_study("c2p->pad", OUT4, 128)
    second = _one_class_study("pad->p2c", PADIN, 32)
    first_changes = _changes({("core_to_pad", 128): 0.15})
    second_changes = _changes({("pad_to_core", 32): 0.12, ("pad_to_core", 128): 0.12})
    for studies, changes in (([first, second], [first_changes, second_changes]),
                             ([second, first], [second_changes, first_changes])):
        chosen = stepstudy.choose_all(studies, changes)
        got = {cls: (entry["reference"], entry["chosen"], entry["met"])
               for cls, entry in chosen.items()}
        assert got == {"core_to_pad": (128, 128, False), "pad_to_core": (32, 32, False)}


def test_choose_all_refuses_one_class_of_different_references():
    first = _one_class_study("c2p->pad", OUT4, 128)
    second = _one_class_study("c2p->pad", INOUT30, 512)
    for studies in ([first, second], [second, first]):
        with pytest.raises(StudyError, match=r"^class core_to_pad: the studies have different "
                                             r"reference counts: \['128', '512'\]$"):
            stepstudy.choose_all(studies, [_changes(), _changes()])


# 6. table_medians on a subset of the kit's grid

SUBSET_SLEWS, SUBSET_LOADS = [0.1, 0.64], [1.0, 3.0, 10.0]
# the subset's six points at 2000, in this order: 0.1% to 0.6% from the kit
SUBSET_FACTORS = dict(zip(["0.1,1", "0.1,3", "0.1,10", "0.64,1", "0.64,3", "0.64,10"],
                          [1.001, 1.002, 1.003, 1.004, 1.005, 1.006]))


def _subset_study(tables: dict) -> dict:
    """Run 500 at 1.002 on the subset, run 2000 at SUBSET_FACTORS; the grid's other points at
    1.5 in both (50%, the median were they taken)."""
    study = _out4_study(tables, {500: 1.5, 2000: 1.5})
    arc = study["arcs"]["c2p->pad"]
    arc["slews"], arc["loads"] = list(SUBSET_SLEWS), list(SUBSET_LOADS)
    for steps, factors in (("500", dict.fromkeys(SUBSET_FACTORS, 1.002)),
                           ("2000", SUBSET_FACTORS)):
        for point, factor in factors.items():
            arc["runs"][steps]["points"][point] = {
                name: value / 1.5 * factor
                for name, value in arc["runs"][steps]["points"][point].items()}
    return study


@pytest.mark.parametrize("unsettled, at_2000", [
    # median of 0.1 to 0.6: (0.3 + 0.4) / 2
    (set(), 0.35),
    # less 0.5 and 0.6: (0.2 + 0.3) / 2
    ({"0.64,3", "0.64,10"}, 0.25),
], ids=["all", "two_unsettled"])
def test_table_medians_on_a_subset(unsettled, at_2000, out4_kit_tables, kit):
    study = _subset_study(out4_kit_tables)
    info = header.read_header(kit.liberty_ref, [OUT4]).cell(OUT4)
    medians = stepstudy.table_medians("c2p->pad", study["arcs"]["c2p->pad"], info,
                                       unsettled)
    for table in characterise.TABLES:
        assert medians["500"][table] == pytest.approx(0.2, rel=1e-9), table
        assert medians["2000"][table] == pytest.approx(at_2000, rel=1e-9), table


def test_median_changes_on_a_subset(out4_kit_tables):
    # at 500: 0.2 - 0.35 = -0.15 point, in every table
    changes = stepstudy.median_changes(_subset_study(out4_kit_tables))
    assert changes["core_to_pad"][500]["points"] == pytest.approx(-0.15, rel=1e-9)


def test_table_medians_refuses_a_subset_whose_every_point_is_unsettled(out4_kit_tables, kit):
    study = _subset_study(out4_kit_tables)
    info = header.read_header(kit.liberty_ref, [OUT4]).cell(OUT4)
    with pytest.raises(StudyError, match="no settled point"):
        stepstudy.table_medians("c2p->pad", study["arcs"]["c2p->pad"], info,
                                set(SUBSET_FACTORS))


@pytest.mark.parametrize("axis, values", [("slews", [0.1 * (1 + 1e-6), 0.64]),
                                          ("loads", [1.0, 3.0, 10.0 * (1 - 1e-6)])])
def test_table_medians_refuses_a_subset_off_the_kits_grid(axis, values, out4_kit_tables, kit):
    study = _subset_study(out4_kit_tables)
    study["arcs"]["c2p->pad"][axis] = values
    info = header.read_header(kit.liberty_ref, [OUT4]).cell(OUT4)
    with pytest.raises(StudyError, match="is not on the kit's grid"):
        stepstudy.table_medians("c2p->pad", study["arcs"]["c2p->pad"], info)


# choose: the cheapest count that meets both rules

@pytest.mark.parametrize("user_32, chosen", [(50.0, 128), (39.0, 32), (40.0, 32)],
                         ids=["coarser_costs_more", "coarser_costs_less", "equal_cost"])
def test_choose_takes_the_cheapest_count_that_meets_both_rules(user_32, chosen):
    # three_state_disable meets both rules at 32 and at 128 (ratios 0.5 and 0.25); the run at
    # 128 took 40 s, the run at 32 user_32: 50 s picks 128, 39 s picks 32, a tie the least N
    study = _study()
    study["arcs"]["c2p_en->pad three_state_disable"]["runs"]["32"]["user_s"] = user_32
    entry = stepstudy.choose(study, _changes())["three_state_disable"]
    assert entry["met"] and entry["chosen"] == chosen
    assert entry["pairs"][32]["user_s"] == user_32 and entry["pairs"][128]["user_s"] == 40.0


def test_sky130_report_regenerates_from_the_committed_studies(tmp_path):
    # the study records of run r20261221T0003Z-df5bef, committed beside the report
    studies = [ROOT / "reports" / "step-study-sky130" / f"{arc}.json"
               for arc in ("OUT-PAD", "PAD-IN")]
    md, csv_path = tmp_path / "study.md", tmp_path / "study.csv"
    assert stepstudy.main(["report", *(x for f in studies for x in ("--study", str(f))),
                           "--md", str(md), "--csv", str(csv_path)]) == 0
    assert md.read_text() == (ROOT / "reports" / "step-study-sky130.md").read_text()
    assert csv_path.read_text() == (ROOT / "reports" / "step-study-sky130.csv").read_text()

"""The surrogate's report (duty_drift/surrogate_report.py): derates, added delay, the fit against
a direct characterisation, the sign-off rows and the regression draws' rows, on small Liberty cells written here (2x2
tables) and small report.json files in tmp_path. No ngspice, no git."""
import json

import pytest

from duty_drift import header
from duty_drift.surrogate import PointError, SurrogateError, plan_of
from duty_drift.surrogate_report import (added_delay, against_direct, derates, regression_lines,
                                         signoff_lines)

CELL = "toy_pad_tri"
INDEX_1 = (0.1, 0.5)        # input_net_transition, ns
INDEX_2 = (1.0, 5.0)        # total_output_net_capacitance, pF
ARCS = {"c2p_pad": {"related_pin": "c2p", "pin": "pad", "timing_type": "combinational",
                    "timing_sense": "positive_unate"},
        "c2p_en_pad": {"related_pin": "c2p_en", "pin": "pad", "timing_type": "three_state_enable",
                       "timing_sense": "positive_unate"}}
# a table's values where a test does not set them: every node different
BASE = {"cell_rise": [[1.0, 2.0], [1.5, 3.0]], "rise_transition": [[0.5, 1.5], [0.7, 1.9]],
        "cell_fall": [[0.8, 1.6], [1.2, 2.4]], "fall_transition": [[0.4, 1.2], [0.6, 1.6]]}
HEAD = """library (toy) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
"""


def _table(name, values, index_1, index_2):
    def listed(vs):
        return '"' + ", ".join(f"{v:g}" for v in vs) + '"'
    rows = ", ".join(listed(row) for row in values)
    return (f"        {name} (delay_template) {{ index_1 ({listed(index_1)}); "
            f"index_2 ({listed(index_2)}); values ({rows}); }}\n")


def cell(tables=None, index_1=INDEX_1, index_2=INDEX_2):
    """A header.CellInfo of one output pin pad with the two arcs of ARCS; tables: slug ->
    table name -> 2-D values (BASE where not given)."""
    tables = tables or {}
    text = HEAD + f"  cell ({CELL}) {{\n    pin (pad) {{\n"
    text += "      direction : output;\n"
    for slug, arc in ARCS.items():
        text += (f"      timing () {{\n        related_pin : \"{arc['related_pin']}\";\n"
                 f"        timing_sense : {arc['timing_sense']};\n"
                 f"        timing_type : {arc['timing_type']};\n")
        for name in BASE:
            text += _table(name, tables.get(slug, {}).get(name, BASE[name]), index_1, index_2)
        text += "      }\n"
    text += "    }\n  }\n}\n"
    return header.header_from_text(text, "toy", [CELL]).cell(CELL)


def one_arc(tables):
    return {"c2p_pad": ARCS["c2p_pad"]}, cell({"c2p_pad": tables})


# ---------------------------------------------------------------- derates


def test_derates_largest_ratio_per_edge_by_hand():
    arcs, aged = one_arc({"cell_rise": [[1.03, 2.2], [1.56, 3.15]],
                          "cell_fall": [[0.816, 1.64], [1.32, 2.52]]})
    got = derates(cell(), aged, arcs)
    # cell_rise: 1.03/1.0 = 1.03, 2.2/2.0 = 1.10, 1.56/1.5 = 1.04, 3.15/3.0 = 1.05
    ratio, slug, slew, load, d0, d, skipped = got["cell_rise"]
    assert ratio == pytest.approx(1.10)
    assert (slug, slew, load, d0, d, skipped) == ("c2p_pad", 0.1, 5.0, 2.0, 2.2, 0)
    # cell_fall: 0.816/0.8 = 1.02, 1.64/1.6 = 1.025, 1.32/1.2 = 1.10, 2.52/2.4 = 1.05
    ratio, slug, slew, load, d0, d, skipped = got["cell_fall"]
    assert ratio == pytest.approx(1.10)
    assert (slug, slew, load, d0, d, skipped) == ("c2p_pad", 0.5, 1.0, 1.2, 1.32, 0)


@pytest.mark.parametrize("larger", ["c2p_pad", "c2p_en_pad"])
@pytest.mark.parametrize("order", [list(ARCS), list(ARCS)[::-1]])
def test_derates_two_arcs_give_the_larger_ratio_in_either_order(larger, order):
    # the larger arc: 3.0 -> 3.6 (1.20); the other: 3.0 -> 3.3 (1.10); other nodes unchanged
    rise = {slug: [[1.0, 2.0], [1.5, 3.6 if slug == larger else 3.3]] for slug in ARCS}
    aged = cell({slug: {"cell_rise": rise[slug]} for slug in ARCS})
    got = derates(cell(), aged, {slug: ARCS[slug] for slug in order})["cell_rise"]
    assert got[0] == pytest.approx(1.20)
    assert got[1:4] == (larger, 0.5, 5.0)


def test_derates_skip_and_count_non_positive_fresh_nodes():
    arcs, fresh = one_arc({"cell_rise": [[-0.1, 0.0], [1.5, 3.0]]})
    _, aged = one_arc({"cell_rise": [[0.5, 0.4], [1.65, 3.15]]})
    # counted: 1.65/1.5 = 1.10, 3.15/3.0 = 1.05; skipped: -0.1 and 0.0
    ratio, _, slew, load, _, _, skipped = derates(fresh, aged, arcs)["cell_rise"]
    assert (ratio, slew, load, skipped) == (pytest.approx(1.10), 0.5, 1.0, 2)


def test_derates_fresh_just_above_zero_counts():
    arcs, fresh = one_arc({"cell_rise": [[1e-6, 2.0], [1.5, 3.0]]})
    _, aged = one_arc({"cell_rise": [[0.002, 2.0], [1.5, 3.0]]})
    # 0.002 / 1e-6 = 2000
    ratio, _, slew, load, d0, _, skipped = derates(fresh, aged, arcs)["cell_rise"]
    assert (ratio, slew, load, d0, skipped) == (pytest.approx(2000.0), 0.1, 1.0, 1e-6, 0)


def test_derates_every_fresh_node_non_positive_raises():
    arcs, fresh = one_arc({"cell_fall": [[0.0, -0.2], [-0.1, 0.0]]})
    with pytest.raises(SurrogateError, match="cell_fall: no node with a positive fresh delay"):
        derates(fresh, cell(), arcs)


def test_derates_aged_grid_differing_from_fresh_raises():
    aged = cell(index_2=(1.0, 6.0))
    with pytest.raises(SurrogateError, match="aged grid differs from fresh"):
        derates(cell(), aged, ARCS)


# ---------------------------------------------------------------- added_delay


@pytest.mark.parametrize("larger", ["c2p_pad", "c2p_en_pad"])
@pytest.mark.parametrize("order", [list(ARCS), list(ARCS)[::-1]])
def test_added_delay_largest_difference_in_either_order(larger, order):
    # the larger arc: 1.0 -> 1.25 at (0.1 ns, 1 pF), +0.25; the other: 1.5 -> 1.6, +0.1
    fall = {slug: [[1.05, 1.6], [1.2, 2.4]] for slug in ARCS}
    fall[larger] = [[0.8, 1.6], [1.25, 2.4]]
    rise = {slug: [[1.0, 2.0], [1.6, 3.0]] for slug in ARCS}
    aged = cell({slug: {"cell_fall": fall[slug], "cell_rise": rise[slug]} for slug in ARCS})
    got = added_delay(cell(), aged, {slug: ARCS[slug] for slug in order})
    # cell_fall of the larger arc: 1.25 - 1.2 = 0.05 at (0.5, 1); the other: 1.05 - 0.8 = 0.25
    added, slug, slew, load, d0, d = got["cell_fall"]
    other = next(s for s in ARCS if s != larger)
    assert (added, slug, slew, load, d0, d) == (pytest.approx(0.25), other, 0.1, 1.0, 0.8, 1.05)
    # cell_rise: 1.6 - 1.5 = 0.1 in both arcs at (0.5, 1); the first in order keeps it
    added, slug, slew, load, _, _ = got["cell_rise"]
    assert (added, slug, slew, load) == (pytest.approx(0.1), order[0], 0.5, 1.0)


# ---------------------------------------------------------------- against_direct


def test_against_direct_common_nodes_and_worst_ratio_by_hand():
    # fit grid (0.1, 0.5) x (1, 5); direct grid (0.1, 0.3) x (1, 5, 9): common (0.1, 1), (0.1, 5)
    arcs = {"c2p_pad": ARCS["c2p_pad"]}
    fit = cell({"c2p_pad": {"cell_rise": [[0.0121, 1.051], [9.0, 9.0]],
                            "cell_fall": [[0.0115, 2.102], [9.0, 9.0]]}})
    direct_tables = {"cell_rise": [[0.010, 1.0, 7.0], [5.0, 5.0, 5.0]],
                     "cell_fall": [[0.010, 2.0, 7.0], [5.0, 5.0, 5.0]],
                     "rise_transition": [[0.5, 1.5, 7.0], [5.0, 5.0, 5.0]],
                     "fall_transition": [[0.4, 1.1, 7.0], [5.0, 5.0, 5.0]]}
    direct = cell({slug: direct_tables for slug in ARCS}, index_1=(0.1, 0.3),
                  index_2=(1.0, 5.0, 9.0))
    got = {name: rest for slug, name, *rest in against_direct(fit, direct, arcs)}
    assert set(got) == {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}
    # cell_rise: 0.0121 vs 0.010: 2.1 ps over max(0.5 ps, 2 ps) = 1.05;
    #            1.051 vs 1.0: 51 ps over max(50 ps, 2 ps) = 1.02
    nodes, ratio, slew, load, ref, fit_v = got["cell_rise"]
    assert (nodes, ratio, slew, load, ref, fit_v) == (2, pytest.approx(1.05), 0.1, 1.0, 0.010,
                                                      0.0121)
    # cell_fall: 0.0115 vs 0.010: 1.5 ps / 2 ps = 0.75; 2.102 vs 2.0: 102 ps / 100 ps = 1.02
    nodes, ratio, slew, load, ref, fit_v = got["cell_fall"]
    assert (nodes, ratio, slew, load, ref, fit_v) == (2, pytest.approx(1.02), 0.1, 5.0, 2.0,
                                                      2.102)
    # fall_transition: 1.2 vs 1.1 at (0.1, 5): 100 ps / max(55 ps, 2 ps)
    assert got["fall_transition"][1] == pytest.approx(0.1 / 0.055)


def test_against_direct_no_common_node_raises():
    direct = cell(index_1=(0.2, 0.3))
    with pytest.raises(SurrogateError, match="no common grid node"):
        against_direct(cell(), direct, ARCS)


def test_against_direct_exact_agreement_names_a_node():
    (_, _, nodes, ratio, slew, load, ref, fit_v), *_ = against_direct(cell(), cell(), ARCS)
    assert (nodes, ratio) == (4, 0.0)
    assert slew in INDEX_1 and load in INDEX_2


# ---------------------------------------------------------------- signoff_lines


def item(name, status, table_ps, ngspice_ps):
    return {"name": name, "status": status, "table_ps": table_ps, "ngspice_ps": ngspice_ps}


ITEMS = [
    # 4 ps / max(5.2 ps, 2 ps) = 0.769
    item("PAD/t1e5/delay/c2p_pad/rise", "pass", 100.0, [104.0]),
    # 2.5 ps / max(0.375 ps, 2 ps) = 1.25; 2 ps / max(0.6 ps, 2 ps) = 1.0
    item("PAD/t1e5/slew/c2p_pad/fall", "fail", 10.0, [7.5, 12.0]),
    # left out: it would be worst (and passed) if it counted
    item("PAD/t1e5/capacitance/c2p", "pass", 1e6, [1.0]),
    # 20 ps / max(19 ps, 2 ps) = 1.0526
    item("PAD/eol/delay/c2p_pad/fall", "pass", 400.0, [380.0]),
]


def report(tmp_path, items=ITEMS, checks=None):
    path = tmp_path / "report.json"
    doc = {"version": "x", "verdict": "OPEN",
           "checks": {"arcs": {"items": items}} if checks is None else checks}
    path.write_text(json.dumps(doc))
    return path


def test_signoff_lines_rows_per_corner_by_hand(tmp_path):
    lines = signoff_lines(report(tmp_path))
    rows = [line for line in lines if line.startswith("| t1e5") or line.startswith("| eol")]
    assert rows == ["| t1e5 | 1 of 2 | 1.250 (PAD/t1e5/slew/c2p_pad/fall) |",
                    "| eol | 1 of 1 | 1.053 (PAD/eol/delay/c2p_pad/fall) |"]
    assert any("signoff x" in line and "last verdict OPEN" in line for line in lines)


@pytest.mark.parametrize("change", [{"ngspice_ps": None}, {"ngspice_ps": []}])
def test_signoff_lines_item_without_ngspice_raises(tmp_path, change):
    items = [*ITEMS, item("PAD/eol/slew/c2p_pad/rise", "pass", 50.0, [50.0]) | change]
    with pytest.raises(SurrogateError, match="PAD/eol/slew/c2p_pad/rise"):
        signoff_lines(report(tmp_path, items))


def test_signoff_lines_without_arcs_check_raises(tmp_path):
    with pytest.raises((KeyError, SurrogateError)):
        signoff_lines(report(tmp_path, checks={"liberty": {"items": []}}))


def test_signoff_lines_without_delay_or_slew_items_raises(tmp_path):
    with pytest.raises(SurrogateError, match="no delay or slew items"):
        signoff_lines(report(tmp_path, [ITEMS[2]]))


# ---------------------------------------------------------------- regression draws

PLAN = plan_of({"shift_vectors": 4, "lifetime_vectors": 2, "points_per_vector": 2,
                "heldout_vectors": 2, "heldout_points": 2, "scale_max": 1.25, "seed": 100,
                "heldout_seed": 200}, "toy")
RAW = {"surrogate": {"regression": [
    {"name": "old_gate", "reason": "judged before", "seeds": [300]},
    {"name": "spot", "reason": "one vector", "cell": CELL, "arc": "c2p_pad", "scales": [1.0],
     "slews": [0.2], "loads": [2.0]}]}}


def point(sim, pred, table="cell_rise"):
    return PointError(CELL, "c2p_pad", table, 0, 0.2, 2.0, sim, pred, pred)


@pytest.mark.parametrize("order", [1, -1])
def test_regression_lines_count_misses_and_name_the_worst_in_either_order(tmp_path, order):
    # 1.1 / 1.0 ns at 5%: 0.1 ns over 0.05 ns = 2.0 (a miss); 1.02 / 1.0: 0.4
    errs = [point(1.0, 1.1), point(1.0, 1.02, "cell_fall")][::order]
    lines = regression_lines({"old_gate": {CELL: errs}, "spot": {CELL: [point(1.0, 1.0)]}},
                             {CELL: "rtoy-1"}, tmp_path, RAW, PLAN)
    rows = [line for line in lines if line.startswith("| old_gate") or line.startswith("| spot")]
    assert rows[0].startswith(f"| old_gate | {CELL} | rtoy-1 | 2 | 1 | 2.000 | ")
    assert "cell_rise" in rows[0] and "cell_fall" not in rows[0]
    assert rows[1].startswith(f"| spot | {CELL} | rtoy-1 | 1 | 0 | 0.000 | ")
    assert "- old_gate: judged before" in lines and "- spot: one vector" in lines


def test_regression_lines_just_inside_the_bound_is_no_miss(tmp_path):
    # 1.0499 / 1.0 ns: 0.998 of the bound
    lines = regression_lines({"old_gate": {CELL: [point(1.0, 1.0499)]}}, {CELL: "r"}, tmp_path,
                             RAW, PLAN)
    assert any(line.startswith(f"| old_gate | {CELL} | r | 1 | 0 | 0.998 |") for line in lines)


def test_regression_lines_name_a_left_out_vector(tmp_path):
    raw = {"surrogate": {"regression": [
        {"name": "draws", "reason": "r", "seeds": [300], "left_out": [
            {"cell": CELL, "arc": "c2p_pad", "seed": 300, "vector": 1, "reason": "no op"}]}]}}
    lines = regression_lines({"draws": {CELL: [point(1.0, 1.0)]}}, {CELL: "r"}, tmp_path, raw,
                             PLAN)
    assert f"- draws: {CELL} c2p_pad seed 300 vector 1 left out (no op)" in lines


def test_regression_lines_without_a_folder_are_none():
    assert regression_lines({}, {}, None, RAW, PLAN) == []


def test_regression_lines_without_rows_raise(tmp_path):
    with pytest.raises(SurrogateError, match="no regression rows"):
        regression_lines({}, {}, tmp_path, RAW, PLAN)

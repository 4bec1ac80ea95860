"""Grid refinement of characterise_arc, on made-up tables in place of ngspice (no simulator):
which midpoints are added, and which midpoint is reported as the worst."""
import pytest

from duty_drift import characterise
from duty_drift.agepoint import Corner


class Named:
    def __init__(self, **kw):
        self.__dict__.update(kw)


ARC = {"related_pin": "a", "pin": "y", "timing_sense": "positive_unate",
       "timing_type": "combinational", "settle_ns_per_pf": 1.0, "settle_base_ns": 1.0}
KIT, PAD, CORNER = Named(name="nokit"), Named(cell="cell"), Corner("ref", 298.15, 0.0)


def fake_sweep(tables, calls):
    def sweep(kit, pad, arc, prep, netlist_file, corner, th, points, folder, c_pad_pf=None,
              on_line=None):
        assert c_pad_pf is None             # a combinational arc gets no pad capacitance
        calls.append([(p.slew, p.load) for p in points])
        for k in range(len(points)):        # the point markers of the deck's loop
            on_line(f"POINT_WRITTEN {k}")
        out = {(p.slew, p.load): {name: f(p.slew, p.load) for name, f in tables.items()}
               for p in points}
        out["_cost"] = {"user_s": 0.0, "wall_s": 0.0, "points": len(points)}
        return out
    return sweep


def run(monkeypatch, tables, i1=(0.0, 1.0, 2.0), i2=(1.0, 3.0)):
    calls = []
    monkeypatch.setattr(characterise, "sweep", fake_sweep(tables, calls))
    arc, fig = characterise.characterise_arc(KIT, PAD, ARC, None, None, CORNER, None,
                                             list(i1), list(i2))
    return arc, fig, calls


def bilinear(s, c):
    return 1.0 + 0.5 * s + 0.2 * c + 0.1 * s * c


def curved(k):
    # along slew: 1 + k s^2; bilinear interpolation at s = 0.5 misses by k/4 against 1 + k/4,
    # at s = 1.5 by k/4 against 1 + 2.25 k
    return lambda s, c: 1.0 + k * s * s


def tables_with(f_rise, f_fall=bilinear):
    return {"cell_rise": f_rise, "cell_fall": f_fall,
            "rise_transition": bilinear, "fall_transition": bilinear}


def test_bilinear_tables_need_no_refinement(monkeypatch):
    arc, fig, calls = run(monkeypatch, tables_with(bilinear))
    assert arc["index_1"] == [0.0, 1.0, 2.0] and arc["index_2"] == [1.0, 3.0]
    assert len(calls) == 1 and len(fig["refinement"]) == 1
    assert fig["refinement"][0]["worst_midpoint"]["ratio"] == pytest.approx(0.0, abs=1e-9)


def test_a_midpoint_just_past_2_percent_is_added(monkeypatch):
    # k = 0.0858: miss 0.02145 ns against 1.02145 ns at s = 0.5, 2.1% (and 1.8% at s = 1.5)
    arc, fig, calls = run(monkeypatch, tables_with(curved(0.0858)))
    assert arc["index_1"] == [0.0, 0.5, 1.0, 2.0]
    assert arc["index_2"] == [1.0, 2.0, 3.0]
    # every point of the final grid was simulated and written
    assert len(arc["tables"]["cell_rise"]) == 4 and len(arc["tables"]["cell_rise"][0]) == 3


def test_a_midpoint_just_inside_2_percent_is_not_added(monkeypatch):
    # k = 0.0775: miss 0.019375 ns against 1.019375 ns, 1.9%
    arc, fig, calls = run(monkeypatch, tables_with(curved(0.0775)))
    assert arc["index_1"] == [0.0, 1.0, 2.0]
    assert len(calls) == 1


def test_a_miss_under_one_ps_is_not_added(monkeypatch):
    # a delay near zero: 3% of 0.02 ns is 0.6 ps, under the 1 ps floor
    arc, fig, calls = run(monkeypatch, tables_with(lambda s, c: 0.02 + 0.0024 * s * s))
    assert arc["index_1"] == [0.0, 1.0, 2.0]


@pytest.mark.parametrize("swap", [False, True])
def test_worst_midpoint_names_the_larger_miss_in_both_orders(monkeypatch, swap):
    big, small = curved(0.3), curved(0.1)
    rise, fall = (small, big) if swap else (big, small)
    monkeypatch.setattr(characterise, "REFINE_PASSES", 0)
    arc, fig, calls = run(monkeypatch, tables_with(rise, fall))
    worst = fig["refinement"][-1]["worst_midpoint"]
    assert worst["table"] == ("cell_fall" if swap else "cell_rise")
    assert worst["slew"] == 0.5
    # miss 0.075 ns against 1.075 ns; 5% of 1.075 ns is the bound: ratio 0.075 / 0.05375
    assert worst["ratio"] == pytest.approx(0.075 / 0.05375, rel=1e-3)


def near_zero(k):
    # a delay near zero: 0.01 + k s^2 ns; bilinear interpolation misses both midpoints
    # (s = 0.5 and 1.5) by k/4, against 0.01 + k/4 and 0.01 + 2.25 k
    return lambda s, c: 0.01 + k * s * s


@pytest.mark.parametrize("k, ratio", [
    # k = 0.006: miss 1.5 ps; 5% of 11.5 ps (s = 0.5) is 0.575 ps and of 23.5 ps (s = 1.5) is
    # 1.175 ps, both under 2 ps, so the 2 ps arm is the bound: ratio 1.5 / 2 = 0.75
    (0.006, 0.75),
    # k = 0.0084: miss 2.1 ps, just past the 2 ps arm (5% of 28.9 ps is 1.445 ps): 1.05
    (0.0084, 1.05),
])
def test_worst_midpoint_ratio_where_2ps_governs(monkeypatch, k, ratio):
    monkeypatch.setattr(characterise, "REFINE_PASSES", 0)
    arc, fig, calls = run(monkeypatch, tables_with(near_zero(k)))
    worst = fig["refinement"][-1]["worst_midpoint"]
    assert worst["table"] == "cell_rise"
    assert worst["ratio"] == pytest.approx(ratio, abs=1e-4)
    assert (worst["ratio"] > 1.0) == (ratio > 1.0)


# refine rule "edges" (kits/sky130.toml): the missed cells' edge midpoints decide the axis


def test_edge_points_of_a_cell():
    assert characterise.edge_points([0.0, 1.0, 2.0], [1.0, 3.0], {(1, 0)}) == [
        (1.5, 1.0), (1.5, 3.0), (1.0, 2.0), (2.0, 2.0)]
    # two cells sharing a slew line: its load midpoint once
    assert len(characterise.edge_points([0.0, 1.0, 2.0], [1.0, 3.0], {(0, 0), (1, 0)})) == 7


def _value(f):
    return lambda s, c: {name: f(s, c) for name in characterise.TABLES}


@pytest.mark.parametrize("f, want", [
    (lambda s, c: 1.0 + s * s, ({0}, set())),               # curved along slew: slew only
    (lambda s, c: 1.0 + c * c, (set(), {0})),               # curved along load: load only
    (lambda s, c: 1.0 + s * s + c * c, ({0}, {0})),         # both curved: both
    (lambda s, c: 1.0 + 8.0 * (s - 0.5) ** 2 * (c - 2.0) ** 2, ({0}, {0})),  # joint term only
])
def test_refine_axes_edges(f, want):
    i1, i2 = [0.0, 1.0], [1.0, 3.0]
    assert characterise.refine_axes(i1, i2, {(0, 0)}, "edges", _value(f)) == want


def test_refine_axes_edges_just_past_the_bound():
    """Along slew, 1 + k s^2 on [0, 1]: the edge midpoint misses by k/4 against 1 + k/4; the
    bound is 2% of it (1 ps floor): k/4 = 0.02 (1 + k/4) gives k = 0.0816327."""
    i1, i2 = [0.0, 1.0], [1.0, 3.0]
    k = 0.08 / 0.98
    for factor, want in ((1.001, ({0}, set())), (0.999, ({0}, {0}))):
        got = characterise.refine_axes(i1, i2, {(0, 0)}, "edges",
                                       _value(lambda s, c: 1.0 + factor * k * s * s))
        assert got == want, factor


def test_refine_axes_both_and_an_unknown_rule():
    assert characterise.refine_axes([0.0, 1.0, 2.0], [1.0, 3.0, 5.0], {(0, 0), (0, 1)},
                                    "both") == ({0}, {0, 1})
    assert characterise.refine_axes([0.0, 1.0], [1.0, 3.0], set(), "edges") == (set(), set())
    with pytest.raises(characterise.CharError, match="refine rule 'nokit'"):
        characterise.refine_axes([0.0, 1.0], [1.0, 3.0], {(0, 0)}, "nokit")


def test_edges_rule_adds_only_slew_midpoints_for_a_curve_along_slew(monkeypatch):
    """cell_rise curved along slew only (1 + k s^2, no load term): rule "both" adds the load
    midpoints too, rule "edges" the slew midpoints only, after one session of edge points."""
    calls = []
    monkeypatch.setattr(characterise, "sweep", fake_sweep(tables_with(curved(1.0)), calls))
    monkeypatch.setattr(characterise, "REFINE_PASSES", 1)
    i2 = [1.0, 3.0, 5.0]
    both, _ = characterise.characterise_arc(KIT, PAD, ARC, None, None, CORNER, None,
                                            [0.0, 1.0, 2.0], i2, refine_rule="both")
    assert len(calls) == 2
    edges, fig = characterise.characterise_arc(KIT, PAD, ARC, None, None, CORNER, None,
                                               [0.0, 1.0, 2.0], i2, refine_rule="edges")
    assert len(calls) == 5                  # pass 0, its edge points, pass 1
    assert both["index_1"] == edges["index_1"] == [0.0, 0.5, 1.0, 1.5, 2.0]
    assert both["index_2"] == [1.0, 2.0, 3.0, 4.0, 5.0]
    assert edges["index_2"] == i2
    assert edges["tables"]["cell_rise"][1][0] == pytest.approx(1.25)

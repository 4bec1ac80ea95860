"""The committed surrogate outputs of ihp-sg13g2 (architecture sections 9 and 11; design review
R12): the aged fragments t1e5 and eol against the fresh fragment at 400 K, the aged tables
rebuilt from the committed samples, and a hand check of the fit on one ngspice session."""
from functools import cache
from pathlib import Path

import numpy as np
import pytest

from duty_drift import characterise, header, kit as kitmod, liberty, netlist, sampling, surrogate
from duty_drift.agepoint import load_agepoint

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
OUT4 = "sg13g2_IOPadOut4mA"
CELLS = (OUT4, "sg13g2_IOPadIn", "sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut30mA")
AGED = ("t1e5", "eol")
LIFETIME_S = {"t1e5": 1.0e5, "eol": 3.0e8}      # agepoints/default.toml, both at 400 K
EOL_S = LIFETIME_S["eol"]

# PMOS-driven tables per arc (related_pin, pin, timing_type), from tests/test_invariants.py
PMOS_DRIVEN = {
    ("c2p", "pad", "combinational"): ("cell_rise", "rise_transition"),
    ("c2p_en", "pad", "three_state_enable"): ("cell_rise", "rise_transition"),
    ("pad", "p2c", "combinational"): ("cell_rise", "rise_transition", "cell_fall"),
}
# (older, newer): the newer corner's PMOS-driven tables are not below the older one's
AGE_ORDER = (("fresh", "t1e5"), ("fresh", "eol"), ("t1e5", "eol"))


def fragment_path(corner: str, cell: str) -> Path:
    return ROOT / "liberty" / KIT / corner / f"{cell}.lib"


def fragment_text(corner: str, cell: str) -> str:
    path = fragment_path(corner, cell)
    if not path.is_file():
        pytest.fail(f"no committed fragment {path.relative_to(ROOT)}")
    return path.read_text()


@cache
def fragment_cell(corner: str, cell: str) -> header.CellInfo:
    fragment_text(corner, cell)
    return header.read_header(str(fragment_path(corner, cell)), [cell]).cell(cell)


@cache
def committed_samples(cell: str) -> surrogate.Samples:
    path = sampling.samples_path(KIT, cell)
    if not path.is_file():
        pytest.fail(f"no committed sample file {path.relative_to(ROOT)}")
    return surrogate.load_samples(path)


@cache
def committed_fit(cell: str):
    """The fresh tables of the sampled arcs and the fit of the committed samples."""
    samples = committed_samples(cell)
    fresh = surrogate.fresh_tables(fragment_cell("fresh", cell), samples.arcs)
    return fresh, surrogate.fit_cell(samples, fresh)


def arc_id(arc: header.TimingArc) -> tuple[str, str, str]:
    return (arc.related_pin, arc.pin, arc.timing_type or "combinational")


def scale_at(lifetime_s: float) -> float:
    """A group's scale at a lifetime of the eol corner's temperature and probabilities:
    dVth grows as t^(1/4) (Eq. (4)), so s = (t / t_eol)^(1/4)."""
    return (lifetime_s / EOL_S) ** 0.25


def test_scales_by_hand():
    # eol: (3e8 / 3e8)^(1/4) = 1
    # t1e5: (1e5 / 3e8)^(1/4) = 3000^(-1/4) = 1 / 7.400828... = 0.135120...
    assert scale_at(LIFETIME_S["eol"]) == 1.0
    assert scale_at(LIFETIME_S["t1e5"]) == pytest.approx(0.1351200155, abs=1e-10)
    corners = load_agepoint().corners
    for name in ("fresh", *AGED):
        assert corners[name].temp_k == 400.0
    assert {n: corners[n].lifetime_s for n in AGED} == LIFETIME_S


# ---------------------------------------------------------------- invariant


# faster aged nodes found, each a strict xfail (none now)
FASTER_XFAIL: dict = {}


def age_params():
    return [pytest.param(c, a, b, id=f"{c}-{a}-{b}",
                         marks=pytest.mark.xfail(strict=True, raises=AssertionError,
                                                 reason=FASTER_XFAIL[(c, a, b)]))
            if (c, a, b) in FASTER_XFAIL else pytest.param(c, a, b, id=f"{c}-{a}-{b}")
            for c in CELLS for a, b in AGE_ORDER]


@pytest.mark.parametrize("cell, older, newer", age_params())
def test_pmos_driven_tables_not_faster_with_age(cell, older, newer):
    """Every PMOS-driven table of the newer corner is, at every grid node, not below the older
    corner's table of the same arc."""
    before, after = fragment_cell(older, cell), fragment_cell(newer, cell)
    faster, checked = [], 0
    for arc in before.arcs:
        key = arc_id(arc)
        for name in PMOS_DRIVEN.get(key, ()):
            a = before.table(*key[:2], name, key[2])
            b = after.table(*key[:2], name, key[2])
            assert np.array_equal(a.index_1, b.index_1) and np.array_equal(a.index_2, b.index_2)
            checked += 1
            for i, j in zip(*np.nonzero(b.values < a.values)):
                faster.append(f"{cell} {key[0]}->{key[1]} {key[2]} {name} slew "
                              f"{a.index_1[i]:g} ns load {a.index_2[j]:g} pF: {older} "
                              f"{a.values[i, j]:.6g} ns, {newer} {b.values[i, j]:.6g} ns")
    assert checked > 0
    assert not faster, f"{len(faster)} faster nodes:\n" + "\n".join(faster)


@pytest.mark.parametrize("corner", AGED)
@pytest.mark.parametrize("cell", CELLS)
def test_aged_fragment_has_every_fresh_arc_but_disable_on_the_fresh_grid(cell, corner):
    fresh, aged = fragment_cell("fresh", cell), fragment_cell(corner, cell)
    want = {arc_id(a): a for a in fresh.arcs if a.timing_type not in sampling.NOT_SAMPLED}
    got = {arc_id(a): a for a in aged.arcs}
    assert len(got) == len(aged.arcs)
    assert sorted(got) == sorted(want)
    for key, arc in want.items():
        assert got[key].timing_sense == arc.timing_sense, key
        assert sorted(got[key].tables) == sorted(arc.tables), key
        for name, table in arc.tables.items():
            assert np.array_equal(got[key].tables[name].index_1, table.index_1), (key, name)
            assert np.array_equal(got[key].tables[name].index_2, table.index_2), (key, name)


# ---------------------------------------------------------------- rebuilt from the samples


def rebuilt_errors(cell: str, corner: str) -> list[tuple[float, float, str]]:
    """Per node of each sampled table: (|committed - rebuilt| in ns, the rebuilt value, label);
    rebuilt: surrogate.aged_tables of the committed samples' fit at the hand scales."""
    samples = committed_samples(cell)
    fresh, fits = committed_fit(cell)
    scales = [scale_at(LIFETIME_S[corner])] * len(samples.groups)
    rebuilt = surrogate.aged_tables(fits, fresh, scales)
    aged = fragment_cell(corner, cell)
    out = []
    for slug, arc in samples.arcs.items():
        for name in surrogate.TABLES:
            t = aged.table(arc["related_pin"], arc["pin"], name, arc["timing_type"])
            want = np.array(rebuilt[slug][name])
            assert t.values.shape == want.shape, (slug, name)
            for (i, j), v in np.ndenumerate(want):
                out.append((abs(t.values[i, j] - v), v,
                            f"{cell} {corner} {slug} {name} slew {t.index_1[i]:g} load "
                            f"{t.index_2[j]:g}: committed {t.values[i, j]:.9g}, rebuilt {v:.9g}"))
    return out


def written_step_ns(v: float) -> float:
    """Half a unit of the 6th significant digit: liberty.fmt's rounding of v."""
    return 0.5 * 10.0 ** (np.floor(np.log10(abs(v))) - 5) if v else 0.0


@pytest.mark.parametrize("corner", AGED)
@pytest.mark.parametrize("cell", CELLS)
def test_aged_tables_rebuild_from_the_samples_as_written(cell, corner):
    """Within 1e-6 ns beyond the 6 significant digits that liberty.fmt writes."""
    errors = rebuilt_errors(cell, corner)
    bad = [label for err, v, label in errors if err > 1e-6 + written_step_ns(v)]
    assert not bad, f"{len(bad)} of {len(errors)} nodes:\n" + "\n".join(bad[:20])


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "liberty.fmt (duty_drift/liberty.py, line 59) writes 6 significant digits, so a table value "
    "above 1 ns is written to 1e-5 ns and above 10 ns to 1e-4 ns; surrogate.aged_tables' 1e-6 ns "
    "rounding does not reach the fragment"))
@pytest.mark.parametrize("corner", AGED)
@pytest.mark.parametrize("cell", CELLS)
def test_aged_tables_rebuild_from_the_samples_within_1e_6_ns(cell, corner):
    errors = rebuilt_errors(cell, corner)
    worst = max(errors)
    assert worst[0] <= 1e-6, f"worst {worst[0]:.3g} ns at {worst[2]}"


def lifetime_rows(cell: str) -> list[surrogate.Row]:
    """Training rows on the lifetimes' line: every group at one scale."""
    return [r for r in committed_samples(cell).rows
            if r.set == "train" and len(set(r.scales)) == 1 and r.scales[0] > 0]


# fit_char's t1e5 scales (group_scales) are an ulp off (1e5/3e8)^(1/4) on some groups: the mix
# x_g / S of the lifetimes' line must be one point, and a table must not move with an ulp
@pytest.mark.parametrize("cell", CELLS)
def test_residual_mix_is_one_point_on_the_lifetimes_line(cell):
    norms = np.array([g.norm for g in committed_samples(cell).groups])
    rows = lifetime_rows(cell)
    assert rows
    mixes = {tuple(surrogate.residual_features(r.slew, r.load, np.array(r.scales) * norms)[3:])
             for r in rows}
    assert len(mixes) == 1, f"{cell}: {len(mixes)} mixes on the lifetimes' line: {sorted(mixes)}"


@pytest.mark.parametrize("corner", AGED)
@pytest.mark.parametrize("cell", CELLS)
def test_aged_tables_do_not_move_with_one_ulp_of_a_scale(cell, corner):
    fresh, fits = committed_fit(cell)
    n = len(committed_samples(cell).groups)
    s = scale_at(LIFETIME_S[corner])
    base = surrogate.aged_tables(fits, fresh, [s] * n)
    moved = []
    for g in range(n):
        scales = [s] * n
        scales[g] = float(np.nextafter(s, 2.0))
        aged = surrogate.aged_tables(fits, fresh, scales)
        for slug, tables in aged.items():
            for name, values in tables.items():
                d = float(np.abs(np.array(values) - np.array(base[slug][name])).max())
                moved.append((d, f"{cell} {corner} group {g} {slug} {name}"))
    worst = max(moved)
    assert worst[0] <= 1e-6, f"{worst[1]} moves by {worst[0] * 1e3:.3f} ps"


@pytest.mark.parametrize("corner", AGED)
@pytest.mark.parametrize("cell", CELLS)
def test_aged_fragment_names_its_samples_and_fresh_runs(cell, corner):
    samples = committed_samples(cell)
    fresh_run = liberty.fragment_run_id(fragment_text("fresh", cell))
    first = fragment_text(corner, cell).split("\n", 1)[0]
    assert samples.fresh_run_id == fresh_run
    assert f"samples run {samples.run_id} on fresh run {fresh_run}" in first, first


# ---------------------------------------------------------------- hand check on ngspice

ARC = "c2p-pad"
NS_FLOOR, PCT = 0.002, 5.0          # the held-out bound: 5% or 2 ps


def eol_bench(base: Path, cell: str, slug: str, what: str) -> dict:
    """The end-of-life netlist of a pad as sampling.sample builds it, in base, and a sweep of
    one arc on it: sweep(points, folder, group scale vectors, steps) gives the session's values
    keyed (vector, slew, load). characterise.BUILD must point into base."""
    kit = kitmod.load_kit(KIT)
    pad = kitmod.load_pad(KIT, cell)
    age = load_agepoint()
    corner = age.corner(sampling.AGED_CORNER)
    (arc,) = [a for a in pad.arcs if characterise.arc_slug(a) == slug]
    prep = netlist.prepare(kit, cell)
    shifted = characterise.shifts_for(kit, pad, prep, age, corner, "characterise", sampling.PART)
    groups = surrogate.groups_of(shifted.duties, shifted.shifts_v, kit.supplies)
    nl = base / f"{cell}.sp"
    nl.write_text(netlist.render(prep, shifted.shifts_v, [
        f"{cell}: the end-of-life netlist of the {what} (test)"]))
    th = characterise.thresholds(header.read_header(kit.liberty_ref, [cell]))

    def sweep(points, folder, vectors, steps=None):
        vals = characterise.sweep(kit, pad, arc, prep, nl, corner, th, points, folder,
                                  steps=steps, shift_vectors=[
                                      surrogate.vector_shifts(groups, v) for v in vectors])
        vals.pop("_cost")
        return vals

    return {"groups": groups, "sweep": sweep,
            "steps": characterise.steps_per_stop(kit, pad, arc)}


@pytest.fixture(scope="module")
def hand_run(tmp_path_factory):
    """One ngspice session (characterise.sweep) on the end-of-life netlist of Out4mA, built as
    sampling.sample builds it, at the first held-out row of c2p -> pad: every grouped PMOS at
    no shift, then at its eol shift."""
    base = tmp_path_factory.mktemp("surrogate_hand")
    row = committed_samples(OUT4).of(ARC, "heldout")[0]
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(characterise, "BUILD", base / "build")
        bench = eol_bench(base, OUT4, ARC, "surrogate hand check")
        n = len(bench["groups"])
        vals = bench["sweep"]([characterise.Point(row.slew, row.load)], base / "sweep",
                              [[0.0] * n, [1.0] * n])
    groups = bench["groups"]
    return {"groups": groups, "row": row,
            "d0": vals[(0, row.slew, row.load)], "eol": vals[(1, row.slew, row.load)]}


@pytest.mark.ngspice
def test_hand_run_groups_are_the_samples_groups(hand_run):
    samples = committed_samples(OUT4)
    assert [(g.name, g.devices) for g in hand_run["groups"]] == [
        (g.name, g.devices) for g in samples.groups]
    for mine, theirs in zip(hand_run["groups"], samples.groups):
        assert mine.eol_v == pytest.approx(theirs.eol_v, rel=1e-9)
        assert mine.norm == pytest.approx(theirs.norm, rel=1e-9)


@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["cell_rise", "rise_transition"])
def test_out4ma_pad_rise_fit_matches_hand_run(hand_run, name):
    """k_hand = d_eol / d_0 - 1 (ngspice); k_fit = sum_g alpha_g norm_g, the linear part at
    s = 1; within 25% of k_hand, and k_hand above 1%. The full model at s = 1 from the simulated
    d_0 within 5% or 2 ps of d_eol."""
    _, fits = committed_fit(OUT4)
    fit = fits[(ARC, name)]
    row = hand_run["row"]
    d0, d_eol = hand_run["d0"][name], hand_run["eol"][name]
    k_hand = d_eol / d0 - 1
    n = len(fit.norms)
    k_fit = fit.linear(d0, row.slew, row.load, [1.0] * n) / d0 - 1
    pred = fit.predict(d0, row.slew, row.load, [1.0] * n)
    bound = max(PCT / 100 * abs(d_eol), NS_FLOOR)
    print(f"\n{OUT4} {ARC} {name}, slew {row.slew:g} ns load {row.load:g} pF: d_0 "
          f"{d0 * 1e3:.3f} ps, d_eol {d_eol * 1e3:.3f} ps; k_hand {k_hand:.5f}, k_fit "
          f"{k_fit:.5f} (alpha {np.round(fit.alpha, 5).tolist()}, norm "
          f"{np.round(fit.norms, 5).tolist()}); predict {pred * 1e3:.3f} ps, error "
          f"{(pred - d_eol) * 1e3:+.3f} ps, bound {bound * 1e3:.3f} ps")
    assert k_hand > 0.01
    assert abs(k_fit - k_hand) <= 0.25 * abs(k_hand)
    assert abs(pred - d_eol) <= bound


# ---------------------------------------------------------------- regression draws


def regression_draws() -> list[surrogate.RegressionDraw]:
    raw = kitmod.load_kit(KIT).raw.get("surrogate")
    where = f"kits/{KIT}.toml"
    return surrogate.regression_of(raw, surrogate.plan_of(raw, where), where)


@cache
def committed_regression(cell: str) -> surrogate.Samples:
    path = sampling.regression_path(KIT, cell)
    if not path.is_file():
        pytest.fail(f"no committed regression file {path.relative_to(ROOT)}")
    return surrogate.load_samples(path, regression=True)


# regression draws that miss the bound, each a strict xfail: (cell, draw name) -> reason
REGRESSION_XFAIL: dict = {}


def regression_params():
    out = []
    for draw in regression_draws():
        for cell in CELLS:
            if draw.seeds or draw.cell == cell:
                marks = ([pytest.mark.xfail(strict=True, raises=AssertionError,
                                            reason=REGRESSION_XFAIL[(cell, draw.name)])]
                         if (cell, draw.name) in REGRESSION_XFAIL else [])
                out.append(pytest.param(cell, draw, id=f"{cell}-{draw.name}", marks=marks))
    return out


@pytest.mark.parametrize("cell, draw", regression_params())
def test_regression_draw_within_the_bound(cell, draw):
    """Every point of the draw within the held-out gate's bound, 5% or 2 ps the larger."""
    fresh, fits = committed_fit(cell)
    errors = surrogate.regression_errors(committed_samples(cell), committed_regression(cell),
                                         fresh, fits)
    points = [e for which in draw.sets() for e in errors.get(which, [])]
    assert points, f"{cell}: no rows of {draw.name}"
    missed = surrogate.misses(points)
    assert not missed, f"{len(missed)} of {len(points)} points past the bound:\n" + "\n".join(
        f"{e.ratio:.3f} of the bound: {e.label()}" for e in missed)


@pytest.mark.parametrize("cell", CELLS)
def test_regression_file_holds_the_draws_of_the_kit_file(cell):
    """The rows are the draws' vectors and points as regression_vectors gives them today, on
    the fresh grid, each arc and set: none missing, none besides."""
    reg = committed_regression(cell)
    samples = committed_samples(cell)
    raw = kitmod.load_kit(KIT).raw.get("surrogate")
    plan = surrogate.plan_of(raw, KIT)
    want = set()
    for slug, arc in samples.arcs.items():
        t = fragment_cell("fresh", cell).table(arc["related_pin"], arc["pin"], "cell_rise",
                                               arc["timing_type"])
        for draw in regression_draws():
            for which, j, scales, points in surrogate.regression_vectors(
                    draw, plan, cell, slug, len(samples.groups), list(t.index_1),
                    list(t.index_2)):
                want |= {(slug, which, j, tuple(scales), s, c) for s, c in points}
    got = {(r.arc, r.set, r.vector, r.scales, r.slew, r.load) for r in reg.rows}
    assert len(got) == len(reg.rows)
    assert got == want, (f"missing {sorted(want - got)[:3]}, besides {sorted(got - want)[:3]}")


# ---------------------------------------------------------------- the form at one node

INOUT = "sg13g2_IOPadInOut30mA"
P2C = "pad-p2c"
T1E5_NODES = ((3.5, 0.024), (3.5, 0.03))   # pad -> p2c rise_transition, the former misses


@pytest.mark.parametrize("slew, load", T1E5_NODES)
def test_t1e5_rise_transition_by_hand_at_one_node(slew, load):
    """The written t1e5 value is d0 + sum_g x_g (alpha_g d0 + per_slew_g slew + per_load_g load
    + offset_g) + g(S) - g(0), written out term by term; both the linear change and the
    residual's rise are at least 0, so the table is not below fresh there."""
    samples = committed_samples(INOUT)
    fresh, fits = committed_fit(INOUT)
    fit = fits[(P2C, "rise_transition")]
    t = fresh[P2C]["rise_transition"]
    i, j = t.index_1.index(slew), t.index_2.index(load)
    d0 = t.values[i][j]
    x = [scale_at(LIFETIME_S["t1e5"]) * g.norm for g in samples.groups]
    alpha, per_slew = fit.term("alpha"), fit.term("per_slew")
    per_load, offset = fit.term("per_load"), fit.term("offset")
    linear = 0.0
    for g, xg in enumerate(x):
        linear += xg * (alpha[g] * d0 + per_slew[g] * slew + per_load[g] * load + offset[g])
    size = sum(x)
    mix = [round(v / size, surrogate.MIX_DIGITS) for v in x]
    g_shift, g_none = fit.residual.predict(np.array([[slew, load, size, *mix],
                                                     [slew, load, 0.0, *mix]]))
    by_hand = d0 + linear + (g_shift - g_none)
    written = fragment_cell("t1e5", INOUT).table("pad", "p2c", "rise_transition",
                                                 "combinational").values[i, j]
    print(f"\n{INOUT} {P2C} rise_transition at {slew:g} ns, {load:g} pF: d0 {d0 * 1e3:.4f} ps, "
          f"linear {linear * 1e3:+.4f} ps, residual rise {(g_shift - g_none) * 1e3:+.4f} ps, "
          f"by hand {by_hand * 1e3:.4f} ps, written {written * 1e3:.4f} ps")
    assert abs(written - by_hand) <= 1e-6 + written_step_ns(written)
    assert linear >= -surrogate.FLOOR_SLACK_NS
    assert g_shift - g_none >= 0
    assert written >= d0


@pytest.fixture(scope="module")
def t1e5_direct(tmp_path_factory):
    """pad -> p2c of sg13g2_IOPadInOut30mA at the two nodes, run directly on the end-of-life
    netlist as sampling builds it, with every group at no shift and at the t1e5 scale, in one
    session at the kit's steps and one at four times as many."""
    base = tmp_path_factory.mktemp("t1e5_direct")
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(characterise, "BUILD", base / "build")
        bench = eol_bench(base, INOUT, P2C, "t1e5 direct runs")
        n = len(bench["groups"])
        scales = [[0.0] * n, [scale_at(LIFETIME_S["t1e5"])] * n]
        points = [characterise.Point(s, c) for s, c in T1E5_NODES]
        out = {k: bench["sweep"](points, base / f"steps{k}", scales, bench["steps"] * k)
               for k in (1, 4)}
    return bench["steps"], out


@pytest.mark.ngspice
@pytest.mark.parametrize("slew, load", T1E5_NODES)
def test_t1e5_nodes_against_direct_runs(t1e5_direct, slew, load):
    """At four times the steps the t1e5 rise is not faster than fresh; at the kit's steps any
    difference lies within the step's own resolution (what four times the steps moves fresh
    by); the written t1e5 value is within the gate's bound of the direct one and not below the
    written fresh one."""
    steps, runs = t1e5_direct
    name = "rise_transition"
    fresh_k, aged_k = runs[1][(0, slew, load)][name], runs[1][(1, slew, load)][name]
    fresh_4k, aged_4k = runs[4][(0, slew, load)][name], runs[4][(1, slew, load)][name]
    written = fragment_cell("t1e5", INOUT).table("pad", "p2c", name, "combinational")
    fresh = fragment_cell("fresh", INOUT).table("pad", "p2c", name, "combinational")
    i, j = list(written.index_1).index(slew), list(written.index_2).index(load)
    print(f"\n{INOUT} {P2C} {name} at {slew:g} ns, {load:g} pF: {steps} steps fresh "
          f"{fresh_k * 1e3:.4f} ps, t1e5 {aged_k * 1e3:.4f} ps ({(aged_k - fresh_k) * 1e3:+.4f}); "
          f"{4 * steps} steps fresh {fresh_4k * 1e3:.4f} ps, t1e5 {aged_4k * 1e3:.4f} ps "
          f"({(aged_4k - fresh_4k) * 1e3:+.4f}); written fresh {fresh.values[i, j] * 1e3:.4f} "
          f"ps, t1e5 {written.values[i, j] * 1e3:.4f} ps")
    assert aged_4k >= fresh_4k
    assert abs(aged_k - fresh_k) < abs(fresh_4k - fresh_k)
    assert abs(written.values[i, j] - aged_k) <= surrogate.bound_ns(aged_k)
    assert written.values[i, j] >= fresh.values[i, j]

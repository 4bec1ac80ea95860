"""The surrogate's sample target (duty_drift/sampling.py): the arcs it samples, what it refuses
before any ngspice session, the sessions of sample and sample_regression (their preparation and
sessions stood in for) and the files they write; and the run-log readers it counts steppings with
(spice.run_messages, steppings_completed, failure_lines). No ngspice: every path that would run
it fails the test. The fresh fragment written in tmp_path is tests/cases/surrogate/toy_pad_out.lib
with another cell's name."""
import json
from dataclasses import replace
from types import SimpleNamespace

import pytest

from duty_drift import agepoint, characterise, sampling, spice
from duty_drift.agepoint import Corner
from duty_drift.kit import load_kit, load_pad
from duty_drift.surrogate import (
    TABLES, Group, Row, Samples, SurrogateError, draw_heldout, draw_lifetimes, draw_train,
    load_samples, plan_of, regression_of, samples_text, vector_shifts)
from tests.benches import meet
from tests.casefile import case_text

KIT = "ihp-sg13g2"
CELL = "sg13g2_IOPadTriOut16mA"
WARNING = "Warning: singular matrix:  check node v.xdut.nokit_net#branch"


@pytest.fixture
def no_ngspice(monkeypatch):
    """Any ngspice run, netlist or sweep fails the test."""
    def called(*args, **kwargs):
        pytest.fail("ngspice or its netlist was reached")
    monkeypatch.setattr(spice, "run", called)
    for name in ("write_netlist", "sweep", "shifts_for"):
        monkeypatch.setattr(characterise, name, called)


@pytest.fixture
def in_tmp(monkeypatch, tmp_path):
    """sampling's ROOT and SAMPLES_DIR in tmp_path: no sample file, no fresh fragment."""
    monkeypatch.setattr(sampling, "ROOT", tmp_path)
    monkeypatch.setattr(sampling, "SAMPLES_DIR", tmp_path / "surrogate")
    return tmp_path


def write_samples(fresh_run_id):
    """A sample file of one arc (c2p -> pad), one group, a train and a held-out row."""
    values = {"cell_rise": 1.0, "rise_transition": 0.9, "cell_fall": 1.1, "fall_transition": 0.8}
    rows = [Row(which, "c2p_pad", 0, (0.5,), 0.2, 3.0, values) for which in ("train", "heldout")]
    samples = Samples("test", KIT, CELL, "rtest-samples", fresh_run_id,
                      [Group("g0", "iovdd", 0.5, ("xp1",), (0.03,), 0.02)],
                      {"c2p_pad": {"related_pin": "c2p", "pin": "pad",
                                   "timing_type": "combinational",
                                   "timing_sense": "positive_unate"}}, rows)
    path = sampling.samples_path(KIT, CELL)
    path.parent.mkdir(parents=True)
    path.write_text(samples_text(samples, "test"))


def write_fresh_fragment():
    """The toy fragment (run rtoy-fresh-1) as this pad's fresh fragment."""
    path = sampling.fresh_fragment_path(KIT, CELL)
    path.parent.mkdir(parents=True)
    path.write_text(case_text("surrogate/toy_pad_out.lib").replace("toy_pad_out", CELL))


# ---------------------------------------------------------------- sampled_arcs


def test_sampled_arcs_leave_out_the_disable_arc_in_order():
    pad = load_pad(KIT, CELL)
    assert [a["timing_type"] for a in pad.arcs] == [
        "combinational", "three_state_enable", "three_state_disable"]
    assert sampling.sampled_arcs(pad) == pad.arcs[:2]


# ---------------------------------------------------------------- fit_char refusals


def fit_char(corner):
    return sampling.fit_char(load_kit(KIT), load_pad(KIT, CELL), agepoint.load_agepoint(),
                             corner, None, "rtest")


EOL = Corner("eol", 400.0, 3.15e8)


def test_fit_char_refuses_a_fresh_corner(no_ngspice, in_tmp):
    with pytest.raises(SurrogateError, match="corner fresh is fresh"):
        fit_char(Corner("fresh", 400.0, 0.0))


def test_fit_char_refuses_a_missing_sample_file(no_ngspice, in_tmp):
    write_fresh_fragment()
    with pytest.raises(SurrogateError, match="no sample file"):
        fit_char(EOL)


def test_fit_char_refuses_a_missing_fresh_fragment(no_ngspice, in_tmp):
    write_samples("rtoy-fresh-1")
    with pytest.raises(SurrogateError, match="no fresh fragment"):
        fit_char(EOL)


def test_fit_char_refuses_samples_of_another_fresh_run(no_ngspice, in_tmp):
    write_samples("rtoy-fresh-0")
    write_fresh_fragment()
    with pytest.raises(SurrogateError, match="fresh run rtoy-fresh-0, .* is run rtoy-fresh-1"):
        fit_char(EOL)


def test_fit_char_names_a_fresh_fragment_outside_the_root(no_ngspice, in_tmp, monkeypatch,
                                                         tmp_path_factory):
    # a path outside the project's root is named as it is, not refused with a ValueError
    outside = tmp_path_factory.mktemp("elsewhere") / "fresh.lib"
    write_samples("rtoy-fresh-1")
    monkeypatch.setattr(sampling, "fresh_fragment_path", lambda kit, cell: outside)
    with pytest.raises(SurrogateError, match=f"{outside}: no fresh fragment"):
        fit_char(EOL)


# ---------------------------------------------------------------- sample refusal


def test_sample_refuses_a_missing_fresh_fragment(no_ngspice, in_tmp):
    assert not sampling.fresh_fragment_path(KIT, CELL).exists()
    with pytest.raises(SurrogateError, match="no fresh fragment"):
        sampling.sample(load_kit(KIT), load_pad(KIT, CELL), agepoint.load_agepoint(), "rtest")


# ---------------------------------------------------------------- spice.run_messages


def test_run_messages_are_the_text_after_the_mark(tmp_path):
    (tmp_path / "run.log").write_text("tran output\nDONE\n\n* ngspice messages:\n" + WARNING
                                      + "\nNote: Starting dynamic gmin stepping\n")
    assert spice.run_messages(tmp_path) == WARNING + "\nNote: Starting dynamic gmin stepping\n"


def test_run_messages_without_the_mark_raise(tmp_path):
    (tmp_path / "run.log").write_text("tran output\nDONE\n" + WARNING + "\n")
    with pytest.raises(spice.SpiceError, match="no messages section"):
        spice.run_messages(tmp_path)


def test_run_messages_without_run_log_raise(tmp_path):
    with pytest.raises(FileNotFoundError):
        spice.run_messages(tmp_path)


# ---------------------------------------------------------------- spice.steppings_completed


def test_steppings_completed_counts_the_completion_notes():
    text = "\n".join([
        WARNING,
        "Note: Starting dynamic gmin stepping",      # not counted
        "Note: Dynamic gmin stepping completed",     # 1
        "  note: SOURCE stepping completed",         # 2 (case and indent as the regex takes)
        "Note: Starting true gmin stepping",         # not counted
        "Note: True gmin stepping completed",        # 3
    ])
    assert spice.steppings_completed(text) == 3


def test_steppings_completed_zero_without_notes():
    assert spice.steppings_completed("tran output\nDONE\n") == 0
    assert spice.steppings_completed("Note: Starting dynamic gmin stepping\n") == 0


# ---------------------------------------------------------------- spice.failure_lines


COMPLETED = (f"{WARNING}\nNote: Starting dynamic gmin stepping\n"
             "Note: Dynamic gmin stepping completed\n")
NOT_COMPLETED = (f"{WARNING}\nNote: Starting dynamic gmin stepping\n"
                 "Warning: Dynamic gmin stepping failed\n")


def test_failure_lines_accept_a_completed_stepping_only_with_op_stepping():
    assert spice.failure_lines(COMPLETED, op_stepping=True) == []
    assert spice.failure_lines(COMPLETED, op_stepping=False) == [WARNING]


@pytest.mark.parametrize("op_stepping", [True, False])
def test_failure_lines_refuse_a_stepping_that_did_not_complete(op_stepping):
    assert spice.failure_lines(NOT_COMPLETED, op_stepping) == [
        WARNING, "Warning: Dynamic gmin stepping failed"]


# ---------------------------------------------------------------- kit's regression draws


def test_kit_regression_draws_name_sampled_arcs_of_its_pads():
    raw = load_kit(KIT).raw["surrogate"]
    draws = regression_of(raw, plan_of(raw, f"kits/{KIT}.toml"), f"kits/{KIT}.toml")
    assert draws
    named = [(d.cell, d.arc) for d in draws if not d.seeds]
    named += [(lo.cell, lo.arc) for d in draws for lo in d.left_out]
    for cell, slug in named:
        slugs = [characterise.arc_slug(a) for a in sampling.sampled_arcs(load_pad(KIT, cell))]
        assert slug in slugs, (cell, slug)


# ---------------------------------------------------------------- sample and sample_regression

TOY = "toy_pad_out"
TOY_ARCS = [
    {"related_pin": "c2p", "pin": "pad", "timing_sense": "positive_unate",
     "timing_type": "combinational"},
    {"related_pin": "c2p_en", "pin": "pad", "timing_sense": "positive_unate",
     "timing_type": "three_state_enable"},
    {"related_pin": "c2p_en", "pin": "pad", "timing_sense": "negative_unate",
     "timing_type": "three_state_disable"}]
SLUGS = ("c2p-pad", "c2p_en-pad-three_state_enable")
DISABLE = "c2p_en-pad-three_state_disable"
# each sampled arc's grid, index_1 (ns) and index_2 (pF): unequal, so that a draw on the wrong
# arc's grid shows
GRIDS = {"combinational": ([0.05, 0.2, 0.8], [1.0, 3.0, 9.0]),
         "three_state_enable": ([0.1, 0.4, 1.6], [0.5, 2.0, 8.0])}
TOY_PLAN = dict(shift_vectors=4, lifetime_vectors=2, points_per_vector=4, heldout_vectors=2,
                heldout_points=4, scale_max=1.25, seed=11, heldout_seed=14)
TOY_GROUPS = [Group("iovdd_ps0.500000", "iovdd", 0.5, ("x1.mp1",), (0.03,), 0.1),
              Group("vdd_ps0.250000", "vdd", 0.25, ("x2.mp3", "x2.mp4"), (0.012, 0.01), 0.05)]
REVIEW = {"name": "review", "reason": "draws that chose the form", "seeds": [21, 40],
          "left_out": [{"cell": TOY, "arc": SLUGS[1], "seed": 21, "vector": 1,
                        "reason": "ngspice stopped"}]}
CORNER = {"name": "corner", "reason": "a miss where the fresh delay changes sign", "cell": TOY,
          "arc": SLUGS[0], "scales": [1.1, 0.5], "slews": [0.1, 0.3], "loads": [2.0, 6.0]}
ELSEWHERE = {**CORNER, "name": "elsewhere", "cell": "other_pad", "arc": "pad-p2c"}


def toy_kit(*regression):
    return SimpleNamespace(name="nokit", raw={"surrogate": {**TOY_PLAN,
                                                            "regression": list(regression)}})


def toy_pad():
    return SimpleNamespace(cell=TOY, arcs=TOY_ARCS)


class ToyFreshCell:
    """The fresh fragment's cell: each arc's cell_rise axes."""
    def table(self, related_pin, pin, name, timing_type):
        assert name == "cell_rise"
        index_1, index_2 = GRIDS[timing_type]
        return SimpleNamespace(index_1=index_1, index_2=index_2)


def toy_cost(points):
    return {"cached": False, "user_s": 1.5, "wall_s": 2.25, "points": len(points),
            "op_stepped": 0}


def toy_value(k, slew, load, vector):
    return k + slew + load / 7 + vector / 3


@pytest.fixture
def sessions(monkeypatch, no_ngspice):
    """sampling._prepared and sampling._session stood in for: each job is recorded and each
    point's values are made from it (toy_value)."""
    jobs = []

    def prepared(kit, pad, age):
        assert age == "age"
        return sampling.Shared(plan_of(kit.raw["surrogate"], "nokit"),
                               Corner("eol", 400.0, 3.15e8),
                               case_text("surrogate/toy_pad_out.lib"), ToyFreshCell(),
                               "thresholds", "prepared", TOY_GROUPS, "netlist")

    def session(job):
        jobs.append(job)
        key, points = job[-1], job[7]
        values = {(s, c): {name: toy_value(k, s, c, key[2]) for k, name in enumerate(TABLES)}
                  for s, c in points}
        return key, values, toy_cost(points)

    monkeypatch.setattr(sampling, "_prepared", prepared)
    monkeypatch.setattr(sampling, "_session", session)
    return jobs


def sample_regression(kit):
    return sampling.sample_regression(kit, toy_pad(), "age", "rtest-regression")


def regression_jobs():
    """(key, points) of each session of the kit of REVIEW, CORNER and ELSEWHERE, in order."""
    plan = plan_of(TOY_PLAN, "nokit")
    want = []
    for slug, arc in zip(SLUGS, TOY_ARCS):
        index_1, index_2 = GRIDS[arc["timing_type"]]
        for seed in (21, 40):
            vectors = draw_heldout(replace(plan, heldout_seed=seed), 2, index_1, index_2)
            want += [((slug, f"review/{seed}", j, scales), points)
                     for j, (scales, points) in enumerate(vectors)
                     if (slug, seed, j) != (SLUGS[1], 21, 1)]
        if slug == SLUGS[0]:
            want.append(((slug, "corner", 0, [1.1, 0.5]),
                         [(0.1, 2.0), (0.1, 6.0), (0.3, 2.0), (0.3, 6.0)]))
    return want


def test_regression_path_is_under_the_kit_samples():
    assert sampling.regression_path("nokit", TOY) == \
        sampling.SAMPLES_DIR / "nokit" / "regression" / f"{TOY}.json"


def test_sample_regression_runs_one_session_a_sampled_arc_set_and_vector(sessions):
    text, figures = sample_regression(toy_kit(REVIEW, CORNER, ELSEWHERE))
    want = regression_jobs()
    assert len(want) == 2 * 2 * 2 - 1 + 1
    assert [(job[-1], job[7]) for job in sessions] == want
    for job in sessions:
        slug, which, j, scales = job[-1]
        assert job[2] is TOY_ARCS[SLUGS.index(slug)]
        assert (job[3], job[4], job[6], job[9]) == ("prepared", "netlist", "thresholds", None)
        assert job[10] == vector_shifts(TOY_GROUPS, scales)
        assert job[8] == characterise.run_folder(
            "nokit", TOY, "eol", f"{slug}-{which.replace('/', '-')}{j}", part="surrogate")
    assert len({job[8] for job in sessions}) == len(sessions)
    assert len(figures["cost"]) == len(want)


def test_sample_regression_writes_a_regression_file_of_the_sets(sessions, tmp_path):
    text, _ = sample_regression(toy_kit(REVIEW, CORNER, ELSEWHERE))
    path = tmp_path / "regression.json"
    path.write_text(text)
    with pytest.raises(SurrogateError, match="format"):
        load_samples(path)
    got = load_samples(path, regression=True)
    assert (got.kit, got.cell, got.run_id, got.fresh_run_id) == (
        "nokit", TOY, "rtest-regression", "rtoy-fresh-1")
    assert [g.name for g in got.groups] == [g.name for g in TOY_GROUPS]
    assert list(got.arcs) == list(SLUGS)
    assert got.arcs[SLUGS[1]] == {k: TOY_ARCS[1][k] for k in
                                  ("related_pin", "pin", "timing_type", "timing_sense")}
    assert sorted({r.set for r in got.rows}) == ["corner", "review/21", "review/40"]
    want = regression_jobs()
    assert len(got.rows) == sum(len(points) for _, points in want)
    corner = [r for r in got.rows if r.set == "corner"]
    assert [(r.arc, r.vector, r.scales, r.slew, r.load) for r in corner] == [
        (SLUGS[0], 0, (1.1, 0.5), s, c) for s, c in [(0.1, 2.0), (0.1, 6.0), (0.3, 2.0),
                                                       (0.3, 6.0)]]
    assert corner[1].values == {name: round(toy_value(k, 0.1, 6.0, 0), 6)
                                for k, name in enumerate(TABLES)}
    ngspice = json.loads(text)["ngspice"]
    assert (ngspice["sessions"], ngspice["transients"]) == (len(want), len(got.rows))
    assert "--regression" in json.loads(text)["generated"]


def test_sample_regression_keeps_only_the_arcs_a_draw_names(sessions, tmp_path):
    text, _ = sample_regression(toy_kit(CORNER))
    assert [job[-1][:3] for job in sessions] == [(SLUGS[0], "corner", 0)]
    path = tmp_path / "regression.json"
    path.write_text(text)
    assert list(load_samples(path, regression=True).arcs) == [SLUGS[0]]


@pytest.mark.parametrize("draws", [
    [{**CORNER, "arc": DISABLE}],
    [REVIEW, {**CORNER, "arc": "pad-p2c"}],
    [{**REVIEW, "left_out": [{**REVIEW["left_out"][0], "arc": DISABLE}]}],
], ids=["grid_on_the_disable_arc", "grid_on_no_arc_of_the_pad", "left_out_of_no_sampled_arc"])
def test_sample_regression_refuses_an_arc_the_pad_does_not_sample(sessions, draws):
    with pytest.raises(SurrogateError, match=f"{TOY} has no sampled arc"):
        sample_regression(toy_kit(*draws))
    assert sessions == []


@pytest.mark.parametrize("draws", [[], [ELSEWHERE]], ids=["no_draw", "draw_of_another_cell"])
def test_sample_regression_refuses_a_pad_no_draw_names(sessions, draws):
    with pytest.raises(SurrogateError, match=f"{TOY}: no regression draw names it"):
        sample_regression(toy_kit(*draws))
    assert sessions == []


def test_sample_runs_the_plan_on_each_sampled_arc(sessions, tmp_path):
    text, figures = sampling.sample(toy_kit(REVIEW), toy_pad(), "age", "rtest-samples")
    plan = plan_of(TOY_PLAN, "nokit")
    want = []
    for slug, arc in zip(SLUGS, TOY_ARCS):
        index_1, index_2 = GRIDS[arc["timing_type"]]
        draws = {"train": draw_train(plan, 2, index_1, index_2)
                 + draw_lifetimes(plan, 2, index_1, index_2),
                 "heldout": draw_heldout(plan, 2, index_1, index_2)}
        want += [((slug, which, j, scales), points) for which, vectors in draws.items()
                 for j, (scales, points) in enumerate(vectors)]
    assert len(want) == 2 * (4 + 2 + 2)
    assert [(job[-1], job[7]) for job in sessions] == want
    assert len(figures["cost"]) == len(want)
    path = tmp_path / "samples.json"
    path.write_text(text)
    with pytest.raises(SurrogateError, match="format"):
        load_samples(path, regression=True)
    got = load_samples(path)
    assert list(got.arcs) == list(SLUGS)
    assert len(got.rows) == sum(len(points) for _, points in want)
    assert "--regression" not in json.loads(text)["generated"]


def test_sample_prints_a_line_as_each_session_ends(sessions, capsys):
    """The plan's vectors and points, counted up a session at a time with the sessions' CPU
    seconds (toy_cost: 1.5 s each)."""
    sampling.sample(toy_kit(REVIEW), toy_pad(), "age", "rtest-samples")
    err = capsys.readouterr().err.splitlines()
    vectors = len(sessions)
    points = sum(len(job[7]) for job in sessions)
    assert err[0] == f"sample {TOY}: 0/{vectors} vectors, 0/{points} points"
    assert len(err) == vectors + 1
    done = 0
    for k, (line, job) in enumerate(zip(err[1:], sessions), start=1):
        done += len(job[7])
        assert line == (f"sample {TOY}: {k}/{vectors} vectors, {done}/{points} points done; "
                        f"ngspice CPU {1.5 * k:.1f} s in the sessions ended")


def meeting_session(job):
    """A session for worker processes (they start by fork, so this stand-in holds there): it
    waits until two sessions run (benches.meet) and records the count that it saw in each
    value."""
    import os
    import time
    folder = job[8].parent / "meeting"
    seen = meet(folder, job[8].name, 2)
    time.sleep(0.05)
    (folder / job[8].name).unlink()
    key, points = job[-1], job[7]
    values = {(s, c): {name: float(seen) for name in TABLES} for s, c in points}
    return key, values, toy_cost(points) | {"pid": os.getpid()}


def test_sample_runs_its_sessions_side_by_side(monkeypatch, no_ngspice, tmp_path):
    """Two workers outside make: sessions meet in pairs, in two processes."""
    monkeypatch.delenv("MAKEFLAGS", raising=False)
    monkeypatch.setattr(characterise, "BUILD", tmp_path)

    def prepared(kit, pad, age):
        return sampling.Shared(plan_of(kit.raw["surrogate"], "nokit"),
                               Corner("eol", 400.0, 3.15e8),
                               case_text("surrogate/toy_pad_out.lib"), ToyFreshCell(),
                               "thresholds", "prepared", TOY_GROUPS, "netlist")
    monkeypatch.setattr(sampling, "_prepared", prepared)
    monkeypatch.setattr(sampling, "_session", meeting_session)
    text, figures = sampling.sample(toy_kit(REVIEW), toy_pad(), "age", "rtest-samples",
                                    workers=2)
    seen = {v for row in json.loads(text)["rows"] for v in row["values"].values()}
    assert max(seen) == 2.0          # a last session may find its partner gone
    assert len({c["pid"] for c in figures["cost"]}) == 2

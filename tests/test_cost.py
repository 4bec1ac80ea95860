"""The cost report of the characterisation sessions (duty_drift.cost), on a record written for
this test (tests/cases/cost/two_sessions.toml) and its garbled forms; figures by hand."""
import copy
import json
import tomllib

import pytest

from duty_drift import cost
from tests.casefile import case_path

RECORD = "cost/two_sessions.toml"


def _record() -> dict:
    return tomllib.loads(case_path(RECORD).read_text())


def test_figures_by_hand():
    (c,) = cost.arc_costs(_record(), "case")
    # two sessions: user 50 + 30 = 80 s, transient 40 + 20 = 60 s, points 10 + 5
    assert (c.sessions, c.points, c.user_s, c.tran_s, c.cached) == (2, 15, 80.0, 60.0, 1)
    assert c.setup_s == pytest.approx((80 - 60) / 2)          # 10 s a session
    assert c.per_point_s == pytest.approx(60 / 15)            # 4 s a point
    assert c.ratio == pytest.approx(80 / 60)                  # 1.333: past the goal of 1.2
    lines = cost.report_lines([c], ["case"])
    assert lines[-1].endswith("| 10.0 | 4.00 | 1.333 | not met |")
    assert "(1 from the run cache)" in lines[-1]


def test_transient_seconds_up_to_the_wall_seconds_pass():
    record = _record()
    record["figures"]["a->y"]["cost"][0]["tran_s"] = 51.0       # past user 50, at wall 51
    (c,) = cost.arc_costs(record, "case")
    assert c.tran_s == 71.0 and c.ratio == pytest.approx(80 / 71)


@pytest.mark.parametrize("tran, verdict", [(66.7, "met"), (66.6, "not met")])
def test_goal_just_either_side(tran, verdict):
    record = _record()
    record["figures"]["a->y"]["cost"] = [{"user_s": 80.0, "wall_s": 80.0, "tran_s": tran,
                                          "points": 15}]
    (c,) = cost.arc_costs(record, "case")
    assert cost.report_lines([c], ["case"])[-1].endswith(f"| {verdict} |")


@pytest.mark.parametrize("change, message", [
    (lambda s: s.pop("tran_s"), "no transient seconds"),
    (lambda s: s.update(tran_s=None), "no transient seconds"),
    (lambda s: s.update(tran_s=51.01), "against 51.0 s wall"),
    (lambda s: s.update(tran_s=0.0), "transient 0.0 s"),
    (lambda s: s.update(user_s=-1.0), "user_s"),
    (lambda s: s.pop("points"), "points"),
    (lambda s: s.update(wall_s=20.0), "more than one thread"),
])
def test_a_garbled_session_fails(change, message):
    record = _record()
    change(record["figures"]["a->y"]["cost"][0])
    with pytest.raises(cost.CostError, match=message):
        cost.arc_costs(record, "case")


def test_a_record_without_arcs_or_char_fails():
    record = _record()
    bare = copy.deepcopy(record)
    del bare["figures"]["a->y"]
    with pytest.raises(cost.CostError, match="no arc with sessions"):
        cost.arc_costs(bare, "case")
    with pytest.raises(cost.CostError, match="not a characterisation record"):
        cost.arc_costs({"figures": {}}, "case")
    record["figures"]["a->y"]["cost"] = []
    with pytest.raises(cost.CostError, match="has no session"):
        cost.arc_costs(record, "case")


def test_cli_writes_the_report_and_refuses_a_missing_or_garbled_file(tmp_path, capsys):
    good = tmp_path / "r.json"
    good.write_text(json.dumps(_record()))
    out = tmp_path / "cost.md"
    assert cost.main([str(good), "--out", str(out)]) == 0
    assert "| nokit | nokit_pad | ref | r20261220T0000Z-000000 | a->y |" in out.read_text()
    assert cost.main([str(tmp_path / "missing.json"), "--out", str(out)]) == 2
    (tmp_path / "bad.json").write_text('{"char": ')
    assert cost.main([str(tmp_path / "bad.json"), "--out", str(out)]) == 2


# the allocator section (tests/cases/cost/allocator.toml)

ALLOCATOR = "cost/allocator.toml"


def _timings() -> dict:
    return tomllib.loads(case_path(ALLOCATOR).read_text())


def test_allocator_rows_as_written():
    doc = _timings()
    lines = cost.allocator_lines(cost.allocator_rows(doc, "case"), "case", doc["note"])
    assert lines[1] == "## Allocator"
    assert lines[-2] == ("| nokit | nokit_pad a -> y, one point | r20261220T0000Z-000000 | 3 | "
                         "30.00 | 50.00 | 0.600 | 0.550 to 0.700 | equal byte for byte |")
    assert lines[-1].endswith("| 1.000 | 1.000 to 1.000 | differ |")


@pytest.mark.parametrize("median, ok", [(0.55, True), (0.7, True), (0.5499, False),
                                        (0.7001, False)])
def test_allocator_ratio_median_between_least_and_greatest(median, ok):
    doc = _timings()
    doc["timing"][0]["ratio_median"] = median
    if ok:
        cost.allocator_rows(doc, "case")
    else:
        with pytest.raises(cost.CostError, match="not between its least and greatest"):
            cost.allocator_rows(doc, "case")


@pytest.mark.parametrize("change, message", [
    (lambda t: t.pop("user_s_with"), "user_s_with None"),
    (lambda t: t.update(user_s_without=0.0), "user_s_without 0.0"),
    (lambda t: t.update(ratio_least=float("nan")), "ratio_least nan"),
    (lambda t: t.update(pairs=True), "pairs True"),
    (lambda t: t.update(run=7), "run 7"),
    (lambda t: t.update(waveforms="same"), "waveforms is equal or differ"),
    (lambda t: t.update(seconds=1.0), "unknown keys"),
])
def test_allocator_refuses_a_garbled_timing(change, message):
    doc = _timings()
    change(doc["timing"][1])
    with pytest.raises(cost.CostError, match=f"timing 1: {message}"):
        cost.allocator_rows(doc, "case")


def test_allocator_refuses_a_file_without_timings():
    with pytest.raises(cost.CostError, match="no \\[\\[timing\\]\\] entry"):
        cost.allocator_rows({"note": "x"}, "case")
    with pytest.raises(cost.CostError, match="no \\[\\[timing\\]\\] entry"):
        cost.allocator_rows({"note": "x", "timing": []}, "case")


def test_cli_writes_the_allocator_section_and_refuses_a_bad_file(tmp_path):
    good = tmp_path / "r.json"
    good.write_text(json.dumps(_record()))
    out = tmp_path / "cost.md"
    assert cost.main([str(good), "--allocator", str(case_path(ALLOCATOR)), "--out",
                      str(out)]) == 0
    assert "## Allocator" in out.read_text() and "synthetic timings" in out.read_text()
    no_note = tmp_path / "no_note.toml"
    no_note.write_text(case_path(ALLOCATOR).read_text().replace("note = ", "remark = "))
    assert cost.main([str(good), "--allocator", str(no_note), "--out", str(out)]) == 2
    assert cost.main([str(good), "--allocator", str(tmp_path / "missing.toml"), "--out",
                      str(out)]) == 2


MAIN_JOB = "cost/main_job.toml"


def _main_job() -> dict:
    return tomllib.loads(case_path(MAIN_JOB).read_text())


def test_main_job_figures_by_hand():
    """12000 + 500 CPU seconds over 5 slots: 2500 s; 3000 s of wall time is 1.2 of it."""
    lines = cost.main_job_lines(cost.main_job_record(_main_job(), "case"), "case.toml")
    text = "\n".join(lines)
    assert "| 5 | 3000.0 | 12000.0 | 500.0 | 2500.0 | 1.200 | not met |" in text
    assert "| samples | 10 | 20 | 30 | 40 | 50 | 450 |" in text
    assert "| share | 0.017 | 0.033 | 0.050 | 0.067 | 0.083 | 0.750 |" in text
    assert "every slot ran an ngspice until 2400 s of the run's 3000 s" in text
    assert "| liberty/ihp-sg13g2/ref/sg13g2_IOPadIn.lib | r20261221T0246Z-c6ab37 |" in text
    assert "`make -j5 ihp-sg13g2`. synthetic record for the test." in text


@pytest.mark.parametrize("wall, verdict", [(2750.0, "met"), (2750.5, "not met")])
def test_main_job_goal_just_either_side(wall, verdict):
    doc = _main_job() | {"wall_s": wall, "all_slots_until_s": 100.0}
    text = "\n".join(cost.main_job_lines(cost.main_job_record(doc, "case"), "case.toml"))
    assert f"| {wall / 2500:.3f} | {verdict} |" in text


@pytest.mark.parametrize("change, message", [
    ({"jobs": 0}, "jobs 0"),
    ({"jobs": True}, "jobs True"),
    ({"wall_s": 0.0}, "wall_s 0.0"),
    ({"user_s": -1.0}, "user_s -1.0"),
    ({"sys_s": "500"}, "sys_s '500'"),
    ({"samples_by_count": [10, 20, 30, 40, 50]}, "not 6 counts"),
    ({"samples_by_count": [0, 0, 0, 0, 0, 0]}, "not 6 counts"),
    ({"samples_by_count": [10, 20, 30, 40, -1, 450]}, "not 6 counts"),
    ({"all_slots_until_s": 3000.5}, "past the run's wall seconds"),
    ({"made": ["liberty/x.lib"]}, "not 'file run'"),
    ({"extra": 1}, "unknown keys"),
])
def test_main_job_refuses_a_garbled_record(change, message):
    with pytest.raises(cost.CostError, match=message):
        cost.main_job_record(_main_job() | change, "case")


def test_main_job_refuses_a_missing_key():
    doc = _main_job()
    del doc["note"]
    with pytest.raises(cost.CostError, match="note None"):
        cost.main_job_record(doc, "case")


@pytest.mark.parametrize("given, rc", [("case", 0), ("missing", 2), ("garbled", 2)])
def test_cli_writes_the_main_job_section_or_refuses_the_file(tmp_path, given, rc):
    (tmp_path / "r.json").write_text(json.dumps(_record()))
    files = {"case": case_path(MAIN_JOB), "missing": tmp_path / "missing.toml",
             "garbled": tmp_path / "garbled.toml"}
    files["garbled"].write_text(case_path(MAIN_JOB).read_text().replace("jobs = 5", "jobs = "))
    out = tmp_path / "cost.md"
    assert cost.main([str(tmp_path / "r.json"), "--main-job", str(files[given]), "--out",
                      str(out)]) == rc
    assert ("## Main job" in out.read_text()) if rc == 0 else not out.exists()


def test_the_committed_main_job_section_is_the_record_s():
    """reports/cost.md, section Main job, as the committed record renders it."""
    root = case_path(MAIN_JOB).parents[3]
    record = tomllib.loads((root / "reports" / "main-job.toml").read_text())
    lines = cost.main_job_lines(cost.main_job_record(record, "reports/main-job.toml"),
                                "reports/main-job.toml")
    text = (root / "reports" / "cost.md").read_text()
    assert "\n".join(lines) + "\n" == text[text.index("\n## Main job") :]

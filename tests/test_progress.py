"""characterise's progress on standard error (duty_drift.progress): one pass of an arc, its points
done of its total and ngspice's CPU time, read from ngspice's output line by line while it runs
(spice.run's on_line).

The sweeps run on tests/standin_ngspice.py, put on PATH as `ngspice`: a program that runs the
delay_slew deck's control loop and writes waveforms of known shape, and that waits after each
POINT_WRITTEN line until the test's progress has taken it (the file ack-<k>), so that a line that
reached the progress only once the run ended fails the run. One test runs real ngspice on
ihp-sg13g2 (marker ngspice)."""
import io
import os
import re
import shutil
import sys
from pathlib import Path

import pytest

from duty_drift import characterise, header, kit as kitmod, measure, netlist, progress, sampling
from duty_drift import spice
from duty_drift.agepoint import Corner

KIT = "ihp-sg13g2"
OUT4 = "sg13g2_IOPadOut4mA"
STANDIN = Path(__file__).resolve().parent / "standin_ngspice.py"
TH = measure.Thresholds(50.0, 50.0, 10.0, 90.0, 1.0)
CORNER = Corner("nokit", 298.15, 0.0)
SLEWS, LOADS = [0.2, 0.6], [1.0]              # two points, one pass (no interval to refine)
NAME = f"characterise {OUT4} nokit c2p->pad pass 0"
POINT_LINE = re.compile(rf"^{re.escape(NAME)}: (\d+)/2 points; ngspice CPU ([0-9.]+) s in the "
                        r"arc's finished passes, wall ([0-9.]+) s in this pass$")
END_LINE = re.compile(rf"^{re.escape(NAME)}: 2/2 points done; ngspice CPU ([0-9.]+) s in this "
                      r"pass, ([0-9.]+) s in the arc's finished passes$")


@pytest.fixture
def standin(tmp_path, monkeypatch):
    """The stand-in on PATH as ngspice, with the pad's swing, answering each POINT_WRITTEN."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    exe = bin_dir / "ngspice"
    exe.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{STANDIN}" "$@"\n')
    exe.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("STANDIN_VOUT", "3.3")
    monkeypatch.setenv("STANDIN_ACK", "1")
    assert shutil.which("ngspice") == str(exe)
    monkeypatch.setattr(characterise, "BUILD", tmp_path / "build")
    from tests.conftest import _run_measured_uncached     # the stand-in's decks name no files
    monkeypatch.setattr(characterise, "run_measured", _run_measured_uncached)
    return tmp_path


def _acknowledging(monkeypatch, folder: Path, seen: list):
    """PassProgress.line, which after each POINT_WRITTEN line notes whether the next point's
    waveform was already written and writes ack-<k> into the run folder."""
    real = progress.PassProgress.line

    def line(self, text):
        real(self, text)
        m = progress.MARKER.match(text.strip())
        if m:
            k = int(m.group(1))
            seen.append((k, self.done, (folder / f"p{k + 1}.txt").exists()))
            (folder / f"ack-{k}").touch()
    monkeypatch.setattr(progress.PassProgress, "line", line)


def _arc_on_out4(netlist_file: Path, prep, corner=CORNER, th=TH, slews=SLEWS, loads=LOADS):
    kit = kitmod.load_kit(KIT)
    pad = kitmod.load_pad(KIT, OUT4)
    arc = pad.arcs[0]
    assert characterise.arc_key(arc) == "c2p->pad"
    return characterise.characterise_arc(kit, pad, arc, prep, netlist_file, corner, th,
                                          slews, loads)


def _nokit_prep():
    pad = kitmod.load_pad(KIT, OUT4)
    return netlist.Prepared(kit="nokit", cell=OUT4, ports=list(pad.ports), leaves=[], pmos=[],
                            adaptations=[], antenna_text="")


def test_a_pass_prints_its_points_and_cpu_as_plain_lines(standin, monkeypatch, capsys):
    folder = characterise.run_folder(KIT, OUT4, "nokit", "c2p-pad-0")
    seen = []
    _acknowledging(monkeypatch, folder, seen)
    arc, fig = _arc_on_out4(standin / "nokit.sp", _nokit_prep())
    err = capsys.readouterr().err.splitlines()

    # each marker reached the progress before ngspice went on to the next point
    assert seen == [(0, 1, False), (1, 2, False)]
    # the stand-in's waveforms: rise 0.2 + 0.25 ns after the input's midpoint, 10-90% in 0.4 ns;
    # fall 0.3 + 0.4 ns, 10-90% in 0.64 ns
    assert arc["index_1"] == SLEWS and arc["index_2"] == LOADS
    for name, want in (("cell_rise", 0.45), ("rise_transition", 0.4), ("cell_fall", 0.7),
                       ("fall_transition", 0.64)):
        for row in arc["tables"][name]:
            assert row == [pytest.approx(want, abs=0.002)], name
    [cost] = fig["cost"]
    assert cost["points"] == 2 and cost["user_s"] > 0

    # stderr: the pass's start, one line a point, its end; nothing else
    assert len(err) == 4, err
    points = [POINT_LINE.match(line) for line in err[:3]]
    assert all(points), err
    assert [int(m.group(1)) for m in points] == [0, 1, 2]
    assert all(m.group(2) == "0.0" for m in points)         # no pass of the arc finished before
    walls = [float(m.group(3)) for m in points]
    assert walls == sorted(walls)
    end = END_LINE.match(err[3])
    assert end, err[3]
    assert end.group(1) == end.group(2) == f"{cost['user_s']:.1f}"


def test_a_pass_on_a_terminal_is_a_tqdm_bar():
    class Terminal(io.StringIO):
        def isatty(self):
            return True

    out = Terminal()
    shown = progress.PassProgress("nokit_cell nokit a->y", "1", 3, 1.25, stream=out)
    for text in ("Doing analysis at TEMP = 25", "POINT_WRITTEN 0", "POINT_WRITTEN 1", "",
                 "POINT_WRITTEN 2"):
        shown.line(text)
    assert shown.finish(2.0) == pytest.approx(3.25)
    text = out.getvalue()
    assert "\r" in text and "points;" not in text           # a bar redrawn, no plain lines
    last = text.split("\r")[-1]
    assert "characterise nokit_cell nokit a->y pass 1" in last and "3/3" in last
    assert "ngspice CPU 2.0 s in this pass, 3.2 s in the arc's finished passes" in last


@pytest.mark.parametrize("lines, where", [
    (["POINT_WRITTEN 1"], "line"),                                 # a point skipped
    (["POINT_WRITTEN 0", "POINT_WRITTEN 0"], "line"),              # a point twice
    (["POINT_WRITTEN 0", "POINT_WRITTEN 1", "POINT_WRITTEN 2"], "line"),   # more than the pass
    (["POINT_WRITTEN 0"], "finish"),                               # ngspice ended after one
])
def test_markers_that_do_not_count_the_pass_are_an_error(lines, where):
    shown = progress.PassProgress("nokit_cell nokit a->y", "0", 2, 0.0, stream=io.StringIO())
    with pytest.raises(progress.ProgressError, match="nokit_cell nokit a->y pass 0"):
        for text in lines:
            shown.line(text)
        assert where == "finish", "the lines were taken"
        shown.finish(1.0)


def test_a_pass_of_no_points_is_refused():
    with pytest.raises(progress.ProgressError, match="0 points"):
        progress.PassProgress("nokit_cell nokit a->y", "0", 0, 0.0, stream=io.StringIO())


def test_a_progress_error_inside_the_run_ends_it(standin, monkeypatch, capsys):
    # the pass expects one point, the deck runs two: the second marker fails the run
    kit = kitmod.load_kit(KIT)
    pad = kitmod.load_pad(KIT, OUT4)
    folder = standin / "run"
    shown = progress.PassProgress("nokit_cell nokit c2p->pad", "0", 1, 0.0)
    acked = []

    def line(text):
        shown.line(text)
        if progress.MARKER.match(text):
            (folder / f"ack-{len(acked)}").touch()
            acked.append(text)
    with pytest.raises(progress.ProgressError, match=r"'POINT_WRITTEN 1' after 1 of 1 points"):
        characterise.sweep(kit, pad, pad.arcs[0], _nokit_prep(), standin / "nokit.sp", CORNER,
                           TH, [characterise.Point(s, LOADS[0]) for s in SLEWS], folder,
                           on_line=line)
    assert acked == ["POINT_WRITTEN 0"]


def test_run_result_is_the_same_with_and_without_on_line(standin, monkeypatch):
    monkeypatch.delenv("STANDIN_ACK")
    kit = kitmod.load_kit(KIT)
    pad = kitmod.load_pad(KIT, OUT4)
    decks = []
    real_run = spice.run

    def keep_deck(kit, folder, deck_text, deck_name="deck.sp", **kw):
        decks.append(deck_text)
        return real_run(kit, folder, deck_text, deck_name, **kw)
    monkeypatch.setattr(spice, "run", keep_deck)
    characterise.sweep(kit, pad, pad.arcs[0], _nokit_prep(), standin / "nokit.sp", CORNER, TH,
                       [characterise.Point(s, LOADS[0]) for s in SLEWS], standin / "a")
    [deck] = decks
    assert deck.count("echo POINT_WRITTEN ") == 2
    assert deck.index("echo POINT_WRITTEN 0") > deck.index("wrdata p0.txt")
    assert deck.index("echo POINT_WRITTEN 0") < deck.index("wrdata p1.txt")
    lines = []
    plain = real_run(kit, standin / "b", deck, "delay_slew.sp")
    read = real_run(kit, standin / "c", deck, "delay_slew.sp", on_line=lines.append)
    assert plain.log == read.log and plain.log.splitlines() == lines
    assert lines.count("DONE") == 1 and lines[:4] == [
        "Transient analysis time = 0.25", "POINT_WRITTEN 0",
        "Transient analysis time = 0.5", "POINT_WRITTEN 1"]
    assert (standin / "c" / "run.log").read_text() == (standin / "b" / "run.log").read_text()


def test_a_cache_hit_hands_on_line_the_stored_lines(standin, monkeypatch):
    monkeypatch.delenv("STANDIN_ACK")
    kit = kitmod.load_kit(KIT)
    deck = ("* nokit deck of tests/test_progress.py\n.control\necho POINT_WRITTEN 0\n"
            "echo DONE\n.endc\n.end\n")
    ran, hit = [], []
    first = spice.run(kit, standin / "a", deck, "nokit.sp", cache=True, on_line=ran.append)
    second = spice.run(kit, standin / "b", deck, "nokit.sp", cache=True, on_line=hit.append)
    assert (first.cached, second.cached) == (False, True)
    assert ran == hit == ["POINT_WRITTEN 0", "DONE"] and first.log == second.log


def test_a_point_marker_is_no_done_line(standin, monkeypatch):
    # spice.run's end-of-deck check looks for DONE in ngspice's output: the marker must not
    # hold it, so that a deck that stops after a point is still refused
    monkeypatch.delenv("STANDIN_ACK")
    assert "DONE" not in progress.point_written_line(0)
    deck = "* nokit deck of tests/test_progress.py\n.control\necho POINT_WRITTEN 0\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="no DONE line"):
        spice.run(kitmod.load_kit(KIT), standin / "a", deck, "nokit.sp",
                  on_line=lambda line: None)


@pytest.mark.ngspice
def test_a_pass_on_ngspice_shows_each_point_while_it_runs(tmp_path, monkeypatch, capsys):
    """Two points of sg13g2_IOPadOut4mA c2p -> pad at 25 C, fresh (the kit's first two slews,
    first load), on real ngspice: each POINT_WRITTEN line reaches the progress before ngspice has
    written the next point's waveform."""
    monkeypatch.setattr(characterise, "BUILD", tmp_path / "build")
    kit = kitmod.load_kit(KIT)
    prep = netlist.prepare(kit, OUT4)
    nl = tmp_path / f"{OUT4}.sp"
    nl.write_text(netlist.render(prep, {}, [f"{OUT4} fresh, tests/test_progress.py"]))
    kit_header = header.read_header(kit.liberty_ref, [OUT4])
    i1, i2 = characterise.arc_grid(kit_header, OUT4, "c2p", "pad")
    folder = characterise.run_folder(KIT, OUT4, "ref", "c2p-pad-0")
    seen = []
    real = progress.PassProgress.line

    def line(self, text):
        real(self, text)
        m = progress.MARKER.match(text.strip())
        if m:
            seen.append((int(m.group(1)), (folder / f"p{int(m.group(1)) + 1}.txt").exists()))
    monkeypatch.setattr(progress.PassProgress, "line", line)
    arc, fig = _arc_on_out4(nl, prep, Corner("ref", 298.15, 0.0),
                            characterise.thresholds(kit_header), i1[:2], i2[:1])
    err = capsys.readouterr().err.splitlines()
    assert seen == [(0, False), (1, False)]
    name = re.escape(f"characterise {OUT4} ref c2p->pad pass 0")
    assert [int(re.match(rf"^{name}: (\d)/2 points; ", e).group(1)) for e in err[:3]] == [0, 1, 2]
    end = re.match(rf"^{name}: 2/2 points done; ngspice CPU ([0-9.]+) s in this pass", err[3])
    assert end and end.group(1) == f"{fig['cost'][0]['user_s']:.1f}" and len(err) == 4
    assert all(v[0] > 0 for v in arc["tables"]["cell_rise"])


# ---------------------------------------------------------------- duty-drift sample


SESSION = f"sample {OUT4} c2p-pad train 3"
SESSION_POINT = re.compile(rf"^{re.escape(SESSION)}: (\d+)/2 points; wall ([0-9.]+) s in this "
                           r"session$")
SESSION_END = re.compile(rf"^{re.escape(SESSION)}: 2/2 points done; ngspice CPU ([0-9.]+) s in "
                         r"this session$")


def test_a_sample_session_prints_its_points_as_they_end(standin, monkeypatch, capsys):
    """One sample session (sampling._session) on the stand-in: a line a point while ngspice
    runs, then its end with its CPU seconds."""
    folder = standin / "run"
    seen = []
    _acknowledging(monkeypatch, folder, seen)
    kit = kitmod.load_kit(KIT)
    pad = kitmod.load_pad(KIT, OUT4)
    points = [(s, LOADS[0]) for s in SLEWS]
    key = ("c2p-pad", "train", 3, [1.0, 0.5])
    job = (kit, pad, pad.arcs[0], _nokit_prep(), standin / "nokit.sp", CORNER, TH, points,
           folder, None, {}, key)
    got_key, values, cost = sampling._session(job)
    err = capsys.readouterr().err.splitlines()
    assert got_key == key and set(values) == set(points)
    assert seen == [(0, 1, False), (1, 2, False)]
    assert len(err) == 4, err
    lines = [SESSION_POINT.match(line) for line in err[:3]]
    assert all(lines), err
    assert [int(m.group(1)) for m in lines] == [0, 1, 2]
    end = SESSION_END.match(err[3])
    assert end and end.group(1) == f"{cost['user_s']:.1f}", err[3]


def test_sample_progress_counts_vectors_points_and_cpu():
    out = io.StringIO()
    shown = progress.SampleProgress("TOY", 3, 7, stream=out)
    shown.session_done(2, 1.5)
    shown.session_done(3, 2.25)
    shown.session_done(2, 0.3)
    assert out.getvalue().splitlines() == [
        "sample TOY: 0/3 vectors, 0/7 points",
        "sample TOY: 1/3 vectors, 2/7 points done; ngspice CPU 1.5 s in the sessions ended",
        "sample TOY: 2/3 vectors, 5/7 points done; ngspice CPU 3.8 s in the sessions ended",
        "sample TOY: 3/3 vectors, 7/7 points done; ngspice CPU 4.0 s in the sessions ended"]


@pytest.mark.parametrize("vectors, points, sessions", [
    (2, 9, [1, 1, 1]),          # one session past the plan's vectors
    (3, 4, [2, 2, 1]),          # one point past the plan's points
])
def test_sample_progress_past_the_plan_is_an_error(vectors, points, sessions):
    shown = progress.SampleProgress("TOY", vectors, points, stream=io.StringIO())
    for n in sessions[:-1]:
        shown.session_done(n, 1.0)
    with pytest.raises(progress.ProgressError, match="plan"):
        shown.session_done(sessions[-1], 1.0)


@pytest.mark.parametrize("vectors, points", [(0, 4), (2, 0)])
def test_sample_progress_of_an_empty_plan_is_refused(vectors, points):
    with pytest.raises(progress.ProgressError, match="TOY"):
        progress.SampleProgress("TOY", vectors, points, stream=io.StringIO())

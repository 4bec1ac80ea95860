"""Characterisation sessions (architecture sections 5 and 8, design review R10): shift vectors
set by `alter` inside one ngspice session, the run cache of a session's measurements
(characterise.run_measured), a pass shared among workers, and the one-thread check.
ngspice runs on sg13g2_IOPadOut4mA (a few seconds each); the rest uses stand-ins."""
import json
import shutil
from types import SimpleNamespace

import pytest

from duty_drift import cache, characterise, jobslots, kit as kitmod, netlist
from duty_drift.characterise import CharError, Point
from tests.benches import InlinePool, make_benches, meet

KIT = "ihp-sg13g2"
OUT4 = "sg13g2_IOPadOut4mA"
POINT = Point(0.17, 3.0)       # a grid point of the kit's c2p -> pad table (ns, pF)


@pytest.fixture(scope="module")
def eol(tmp_path_factory):
    kit = kitmod.load_kit(KIT)
    base = tmp_path_factory.mktemp("sessions")
    return kit, make_benches(kit, [OUT4], base, "eol")[OUT4]


def _eol_shifts(bench) -> dict[str, float]:
    """The eol netlist's own shift values, read from its vdvth lines."""
    shifts = {}
    for line in bench.netlist.read_text().splitlines():
        if line.startswith("vdvth_"):
            words = line.split()
            shifts[words[0][len("vdvth_"):]] = float(words[4])
    assert shifts and any(v > 0 for v in shifts.values())
    return shifts


def _sweep(kit, b, folder, vectors=None):
    arc = b.pad.arcs[0]
    return characterise.sweep(kit, b.pad, arc, b.prep, b.netlist, b.corner, b.th, [POINT],
                              folder, shift_vectors=vectors)


def test_alter_of_the_shift_sources_changes_the_delay_in_one_session(eol, tmp_path):
    """One session: the point with every shift at 0, then the eol shifts set by alter (no
    reset), then 0 again. The PMOS-pulled rise slows under the shifts, the rise with the shifts
    equals a session on the eol netlist's own values, and setting 0 again gives back the
    first values: the alter reached the sources."""
    kit, b = eol
    shifts = _eol_shifts(b)
    zero = {path: 0.0 for path in shifts}
    got = _sweep(kit, b, tmp_path / "altered", [zero, shifts, zero])
    deck = (tmp_path / "altered" / "delay_slew.sp").read_text()
    assert deck.count("reset") == 0 and deck.count(".include") == 1
    assert deck.count("alter @v.xdut.vdvth_") == 3 * len(shifts)
    fresh = got[(0, POINT.slew, POINT.load)]
    aged = got[(1, POINT.slew, POINT.load)]
    again = got[(2, POINT.slew, POINT.load)]
    own = _sweep(kit, b, tmp_path / "own")[(POINT.slew, POINT.load)]
    assert aged["cell_rise"] > fresh["cell_rise"] * 1.01
    for name in characterise.TABLES:
        assert aged[name] == pytest.approx(own[name], rel=1e-3), name
        assert again[name] == pytest.approx(fresh[name], rel=1e-3), name
    assert got["_cost"]["points"] == 3


def test_shift_alter_lines_name_each_source_and_refuse_a_stranger(eol):
    _, b = eol
    first = b.prep.pmos[0]
    lines = characterise.shift_alter_lines(b.prep, {first.path: 0.0421})
    assert lines == [f"alter @v.xdut.vdvth_{first.path}[dc] = 0.0421"]
    with pytest.raises(CharError, match="not its PMOS"):
        characterise.shift_alter_lines(b.prep, {"xnokit.xp": 0.01})
    with pytest.raises(CharError, match="empty list"):
        characterise._vectors(b.prep, [])


# ---------------------------------------------------------------- the run cache of a session


def test_a_second_session_is_a_cache_hit_with_the_same_measurements(eol, tmp_path, monkeypatch):
    kit, b = eol
    monkeypatch.setenv(cache.ENV, str(tmp_path / "cache"))
    first = _sweep(kit, b, tmp_path / "first")
    assert first["_cost"]["cached"] is False

    def no_ngspice(*args, **kwargs):
        raise AssertionError("ngspice ran on a cache hit")
    monkeypatch.setattr(characterise.spice, "run", no_ngspice)
    second = _sweep(kit, b, tmp_path / "second")
    assert second["_cost"]["cached"] is True
    assert second["_cost"]["user_s"] == first["_cost"]["user_s"]
    assert second.pop("_cost") and first.pop("_cost")
    assert second == first
    assert "cache hit" in (tmp_path / "second" / "cache.txt").read_text()


def test_a_changed_netlist_or_measurement_code_misses(eol, tmp_path, monkeypatch):
    kit, b = eol
    monkeypatch.setenv(cache.ENV, str(tmp_path / "cache"))
    _sweep(kit, b, tmp_path / "first")
    runs = []
    real = characterise.spice.run

    def counted(*args, **kwargs):
        runs.append(1)
        return real(*args, **kwargs)
    monkeypatch.setattr(characterise.spice, "run", counted)
    monkeypatch.setattr(characterise, "measurement_sha256", lambda: "0" * 64)
    assert _sweep(kit, b, tmp_path / "code")["_cost"]["cached"] is False
    assert len(runs) == 1
    edited = tmp_path / "edited.sp"
    shutil.copyfile(b.netlist, edited)
    edited.write_text(edited.read_text() + "* one more comment line\n")
    arc = b.pad.arcs[0]
    got = characterise.sweep(kit, b.pad, arc, b.prep, edited, b.corner, b.th, [POINT],
                             tmp_path / "edited")
    assert got["_cost"]["cached"] is False and len(runs) == 2


def test_an_interrupted_store_leaves_no_entry(eol, tmp_path, monkeypatch):
    kit, b = eol
    monkeypatch.setenv(cache.ENV, str(tmp_path / "cache"))
    real_dump = json.dump

    def interrupted(record, fh, **kwargs):
        fh.write('{"format": 1, "key": ')
        raise KeyboardInterrupt("stopped while the entry was written")
    monkeypatch.setattr(cache.json, "dump", interrupted)
    with pytest.raises(KeyboardInterrupt):
        _sweep(kit, b, tmp_path / "first")
    monkeypatch.setattr(cache.json, "dump", real_dump)
    left = [p for p in (tmp_path / "cache").rglob("*") if p.is_file()]
    assert left == []
    assert _sweep(kit, b, tmp_path / "again")["_cost"]["cached"] is False


def test_an_entry_without_measurements_or_with_garbled_ones_fails(eol, tmp_path, monkeypatch):
    kit, b = eol
    monkeypatch.setenv(cache.ENV, str(tmp_path / "cache"))
    _sweep(kit, b, tmp_path / "first")
    (entry,) = list((tmp_path / "cache").rglob(cache.ENTRY_FILE))
    record = json.loads(entry.read_text())
    del record["results"]
    entry.write_text(json.dumps(record))
    with pytest.raises(CharError, match="holds no measurements"):
        _sweep(kit, b, tmp_path / "second")
    record["results"] = "garbled"
    entry.write_text(json.dumps(record))
    with pytest.raises(cache.CacheError, match="results"):
        _sweep(kit, b, tmp_path / "third")


# ---------------------------------------------------------------- workers and one thread


def _one_pass_arc(monkeypatch, tmp_path, sweep, slews, loads) -> tuple:
    """characterise_arc's arguments for sg13g2_IOPadOut4mA's first arc on a nokit corner, with
    `sweep` standing in and one pass (no refinement)."""
    monkeypatch.setattr(characterise, "sweep", sweep)
    monkeypatch.setattr(characterise, "BUILD", tmp_path)
    monkeypatch.setattr(characterise, "REFINE_PASSES", 0)
    kit = kitmod.load_kit(KIT)
    pad = kitmod.load_pad(KIT, OUT4)
    prep = netlist.Prepared("nokit", OUT4, list(pad.ports), [], [], [], "")
    return (kit, pad, pad.arcs[0], prep, tmp_path / "nokit.sp",
            characterise.Corner("nokit", 298.15, 0.0), None, slews, loads)


def test_a_pass_shared_by_two_workers_gives_the_same_tables(monkeypatch, tmp_path):
    """Two workers: each its own run folder and share of the points (every second point), and
    the same tables as one worker; a stand-in sweep whose values depend on the point only."""
    seen = []

    def stand_in(kit, pad, arc, prep, netlist_file, corner, th, points, folder, c_pad_pf=None,
                 on_line=None):
        seen.append((folder.name, [(p.slew, p.load) for p in points]))
        out = {(p.slew, p.load): {name: p.slew + 10 * p.load + k
                                  for k, name in enumerate(characterise.TABLES)}
               for p in points}
        out["_cost"] = {"user_s": 1.0, "wall_s": 1.0, "points": len(points), "cached": False}
        return out
    args = _one_pass_arc(monkeypatch, tmp_path, stand_in, [0.1, 0.5, 1.0], [1.0, 4.0])
    one, fig_one = characterise.characterise_arc(*args, workers=1)
    folders_one = [f for f, _ in seen]
    seen.clear()
    # a process pool cannot take the stand-in: the pool is replaced by a plain map
    monkeypatch.setattr(jobslots, "ProcessPoolExecutor", InlinePool)
    two, fig_two = characterise.characterise_arc(*args, workers=2)
    assert one == two
    assert folders_one == ["c2p-pad-0"]
    assert [f for f, _ in seen] == ["c2p-pad-0-w0", "c2p-pad-0-w1"]
    first, second = seen[0][1], seen[1][1]
    assert not set(first) & set(second) and len(first) + len(second) == 3 * 2 + 2
    assert len(fig_two["cost"]) == 2 and len(fig_one["cost"]) == 1


@pytest.mark.parametrize("workers", [0, -1, 1.5, True])
def test_workers_is_a_count(workers):
    with pytest.raises(CharError, match="count"):
        characterise.characterise_arc(None, None, None, None, None, None, None, [1], [1],
                                      workers=workers)


@pytest.mark.parametrize("user_s, wall_s, ok", [
    (13.0, 10.0, True),       # 1.2 x 10 + 1 = 13: at the bound
    (13.01, 10.0, False),     # just past it: two threads
    (10.0, 13.01, True),      # the other order: waiting, not two threads
    (0.99, 0.0, True),
    (1.01, 0.0, False),
])
def test_one_thread_check(user_s, wall_s, ok):
    if ok:
        characterise.check_one_thread(user_s, wall_s, "nokit")
    else:
        with pytest.raises(CharError, match="more than one thread"):
            characterise.check_one_thread(user_s, wall_s, "nokit")


def test_pad_arcs_by_name():
    pad = kitmod.load_pad("sky130", "sky130_fd_io__top_gpiov2")
    assert [characterise.arc_slug(a) for a in characterise.pad_arcs(pad, ["PAD-IN", "OUT-PAD"])] \
        == ["OUT-PAD", "PAD-IN"]
    assert len(characterise.pad_arcs(pad, None)) == len(pad.arcs)
    for bad in (["nokit-PAD"], []):
        with pytest.raises(CharError, match="is not one of"):
            characterise.pad_arcs(pad, bad)


def test_transient_seconds_is_the_last_cumulative_count():
    log = ("x\nTransient analysis time = 0.5\nPOINT_WRITTEN 0\n"
           " Transient analysis time = 1.25 \nDONE\n")
    assert characterise.transient_seconds(log) == 1.25
    assert characterise.transient_seconds("DONE\n") is None
    with pytest.raises(CharError, match="fall within a session"):
        characterise.transient_seconds("Transient analysis time = 2\n"
                                       "Transient analysis time = 1.5\n")


def test_a_session_records_its_transient_seconds(eol, tmp_path):
    kit, b = eol
    cost = _sweep(kit, b, tmp_path / "one")["_cost"]
    assert 0 < cost["tran_s"] < cost["user_s"]


def test_measurement_hash_follows_the_measuring_code_and_constants(monkeypatch):
    before = characterise.measurement_sha256()
    assert characterise.measurement_sha256() == before
    monkeypatch.setattr(characterise, "RELEASE_SHARE", characterise.RELEASE_SHARE * 2)
    assert characterise.measurement_sha256() != before
    monkeypatch.undo()
    assert characterise.measurement_sha256() == before
    # a function outside MEASURING (the arc's file name) does not enter it
    assert "arc_slug" not in characterise.MEASURING


def test_a_part_writes_its_arcs_pins_and_those_their_logic_names():
    pad = kitmod.load_pad("sky130", "sky130_fd_io__top_gpiov2")
    out_pad, pad_in = (characterise.pad_arcs(pad, [x]) for x in ("OUT-PAD", "PAD-IN"))
    assert characterise.part_pins(pad, out_pad) == {"OUT", "PAD", "OE_N"}
    assert characterise.part_pins(pad, pad_in) == {"PAD", "IN", "OE_N", "OUT"}
    tri = kitmod.load_pad(KIT, "sg13g2_IOPadTriOut16mA")
    assert characterise.part_pins(tri, tri.arcs[:1]) == {"c2p", "pad", "c2p_en"}
    assert characterise.part_pins(tri, tri.arcs[1:2]) == {"c2p", "pad", "c2p_en"}


def test_a_part_takes_the_pins_that_its_added_pins_name_in_turn():
    """A -> B: B's function names C, C's names D, D's three_state names E; a when names F and
    a static pin, which is no pin of the pad; G stays out."""
    pad = SimpleNamespace(pins={
        "A": {"direction": "input"}, "B": {"direction": "output", "function": "(C)"},
        "C": {"direction": "output", "function": "(!D)"},
        "D": {"direction": "inout", "function": "(A)", "three_state": "E"},
        "E": {"direction": "input"}, "F": {"direction": "input"}, "G": {"direction": "input"}})
    arc = {"related_pin": "A", "pin": "B"}
    assert characterise.part_pins(pad, [arc]) == {"A", "B", "C", "D", "E"}
    assert characterise.part_pins(pad, [arc | {"when": "F & !DM[2]"}]) == set("ABCDEF")


def test_the_targets_of_one_cell_and_corner_share_no_run_folder(monkeypatch, tmp_path):
    """Two arcs' targets of one cell and corner (make runs them side by side): their operating
    points, pin capacitances and passes run in folders of their own, and so does the fresh
    netlist of their duty runs."""
    monkeypatch.setattr(characterise, "BUILD", tmp_path)
    cell = "sky130_fd_io__top_gpiov2"
    runs = {part: {characterise.run_folder("sky130", cell, "ref", what, part=part)
                   for what in ("logic_op", "pin_cap-PAD", "PAD-IN-0")}
            for part in ("OUT-PAD", "PAD-IN")}
    assert not runs["OUT-PAD"] & runs["PAD-IN"]
    assert characterise.fresh_netlist_path("ref", "characterise", cell, "OUT-PAD") != \
        characterise.fresh_netlist_path("ref", "characterise", cell, "PAD-IN")
    # a whole cell's target keeps the folders it had
    assert characterise.run_folder("sky130", cell, "ref", "logic_op") == \
        tmp_path / "run" / "sky130" / cell / "ref" / "characterise" / "logic_op"


def _meeting_sweep(kit, pad, arc, prep, netlist_file, corner, th, points, folder, c_pad_pf=None,
                   on_line=None):
    """A stand-in sweep for worker processes (they start by fork, so the module's stand-in
    holds there): it waits until two shares run (benches.meet) and adds the count it saw."""
    import os
    seen = meet(folder.parent / "meeting", folder.name, 2)
    out = {(p.slew, p.load): {name: p.slew + 10 * p.load + seen
                              for name in characterise.TABLES} for p in points}
    out["_cost"] = {"user_s": 1.0, "wall_s": 1.0, "points": len(points), "cached": False,
                    "pid": os.getpid()}
    return out


def test_the_shares_of_a_pass_run_side_by_side(monkeypatch, tmp_path):
    """Two workers outside make: both shares of the pass in their own processes at once (each
    saw the other running, so every value carries 2)."""
    monkeypatch.delenv("MAKEFLAGS", raising=False)
    args = _one_pass_arc(monkeypatch, tmp_path, _meeting_sweep, [0.1, 1.0], [1.0])
    arc, fig = characterise.characterise_arc(*args, workers=2)
    assert arc["tables"]["cell_rise"] == [[0.1 + 10 + 2], [1.0 + 10 + 2]]
    assert len({c["pid"] for c in fig["cost"]}) == 2

"""ngspice's messages of an operating point (spice.failure_lines with op_stepping) and the
follow check of duty.compute on printed pattern blocks. No ngspice: logs are cases in
tests/cases/oplog/, and compute's run is a stand-in that returns a written log."""
from pathlib import Path

import pytest

from duty_drift import duty, kit as kitmod, netlist, spice
from duty_drift.duty import DutyError
from duty_drift.kit import Kit
from tests.casefile import case_text

WARNING = ("Warning: singular matrix:  check node "
           "n.xdut.xgatedec.xngate_levelup.xn_lvld_n_inv.nsg13_hv_nmos#NOI")


def _messages(rel):
    """The case's ngspice messages, less its first, describing line."""
    return case_text(rel).split("\n", 1)[1]


# failure_lines

def test_completed_stepping_accepted_only_for_an_operating_point():
    text = _messages("oplog/stepping_completed.txt")
    # warning, blank, started, completed: the completion note is 3 lines on, the last allowed
    assert text.splitlines()[:4] == [WARNING, "", "Note: Starting dynamic gmin stepping",
                                     "Note: Dynamic gmin stepping completed"]
    assert spice.failure_lines(text, op_stepping=True) == []
    assert spice.failure_lines(text) == [WARNING]
    assert spice.failure_lines(text, op_stepping=False) == [WARNING]


@pytest.mark.parametrize("rel, bad", [
    # dynamic gmin stepping gave up: the warning and the failure are both refused, although
    # true gmin stepping completed after it
    ("oplog/stepping_failed.txt", [WARNING, "Warning: Dynamic gmin stepping failed"]),
    ("oplog/lone_warning.txt", [WARNING]),
    # one blank line more than the accepted case: the completion note is 4 lines on
    ("oplog/completed_past_limit.txt", [WARNING]),
    # the stepping is accepted, the missing vector after it is not
    ("oplog/stepping_then_missing_vector.txt", ["Error: no such vector v(xdut.nokit_net)"]),
])
def test_other_shapes_refused_with_op_stepping(rel, bad):
    assert spice.failure_lines(_messages(rel), op_stepping=True) == bad


def test_past_limit_case_is_the_accepted_one_with_one_more_blank_line():
    accepted = _messages("oplog/stepping_completed.txt")
    assert _messages("oplog/completed_past_limit.txt") == accepted.replace(
        WARNING + "\n\n", WARNING + "\n\n\n", 1)


def test_notes_in_the_wrong_order_refused():
    text = _messages("oplog/stepping_completed.txt").splitlines()
    text[2], text[3] = text[3], text[2]
    assert spice.failure_lines("\n".join(text), op_stepping=True) == [WARNING]


# duty.compute's follow check

RAIL = {"vdd": 1.2, "iovdd": 3.3, "vss": 0.0, "iovss": 0.0}
TRI, INOUT = "sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut30mA"
PROBS = {"c2p": 0.3, "c2p_en": 0.8, "pad": 0.3}


def _nokit_kit():
    return Kit(name="nokit", raw={"switch_level": {"conducting": [], "open": []}}, cell_spice="", liberty_ref="", diode_models="",
               model_dir="", models=[], osdi=[], process="tt", supplies=dict(RAIL),
               substrate="iovss", devices={}, spice_options="")


def _printed_log(pad, off=None, drop=None, blocks=None):
    """What logic_op.sp prints: a PATTERN k block of `v(pin) = value` lines per legal pattern,
    every follower at its rail times its value, except off[(k, pin)] (volts); drop = (k, pin)
    is left unprinted; blocks cuts the log to that many blocks."""
    off = off or {}
    followers = [pin for pin in pad.pins if pin not in pad.inputs()]
    pats = duty.legal_patterns(pad, PROBS)
    lines = ["Circuit: * duty-drift logic_op"]
    for k, pat in enumerate(pats[:blocks]):
        lines.append(f"PATTERN {k}")
        for pin in followers:
            if (k, pin) == drop:
                continue
            volts = off.get((k, pin), RAIL[pad.pins[pin]["domain"]] * pat.values[pin])
            lines.append(f"v({pin}) = {volts:.6e}")
    lines.append("DONE")
    return "\n".join(lines) + "\n"


def _compute(monkeypatch, tmp_path, cell, log):
    pad = kitmod.load_pad("ihp-sg13g2", cell)
    prep = netlist.Prepared(kit="nokit", cell=cell, ports=list(pad.ports), leaves=[], pmos=[],
                            adaptations=[], antenna_text="")
    calls = []

    def run(kit, folder, deck_text, deck_name="deck.sp", op_stepping=False, cache=False):
        calls.append({"deck": deck_text, "name": deck_name, "op_stepping": op_stepping})
        return spice.RunResult(folder, log(pad), 0.0, 0.0)

    monkeypatch.setattr(duty.spice, "run", run)
    duties, records = duty.compute(_nokit_kit(), pad, prep, Path("nokit_fresh.sp"), PROBS,
                                   400.0, tmp_path / "logic_op")
    return duties, records, calls


def test_compute_runs_an_op_deck_with_stepping_and_the_board_hold(monkeypatch, tmp_path):
    duties, records, calls = _compute(monkeypatch, tmp_path, TRI, _printed_log)
    assert (duties, records) == ([], [])
    assert [(c["name"], c["op_stepping"]) for c in calls] == [("logic_op.sp", True)]
    deck = calls[0]["deck"]
    # 4 disabled patterns hold pad through 50 ohm, the 2 enabled ones release it
    assert deck.count(f"alter r_hold_pad = {duty.R_HELD:g}\n") == 4
    assert deck.count(f"alter r_hold_pad = {duty.R_RELEASED:g}\n") == 2


# pattern 2 is !c2p&c2p_en&!pad (pad follows 0), pattern 5 c2p&c2p_en&pad (pad follows 1);
# the limit is 10% of 3.3 V = 0.33 V either side
@pytest.mark.parametrize("k, volts", [(2, 0.32), (2, -0.32), (5, 3.3 - 0.32), (5, 3.3 + 0.32),
                                      (0, 1.65), (4, 1.65)])   # 0 and 4: pad held, not a follower
def test_follower_inside_the_limit_accepted(monkeypatch, tmp_path, k, volts):
    _compute(monkeypatch, tmp_path, TRI, lambda pad: _printed_log(pad, {(k, "pad"): volts}))


@pytest.mark.parametrize("k, volts, when", [
    (2, 0.34, "!c2p&c2p_en&!pad"), (2, -0.34, "!c2p&c2p_en&!pad"),
    (5, 3.3 - 0.34, "c2p&c2p_en&pad"), (5, 3.3 + 0.34, "c2p&c2p_en&pad")])
def test_follower_past_the_limit_refused(monkeypatch, tmp_path, k, volts, when):
    with pytest.raises(DutyError, match=rf"{TRI} pattern {when}: pad is at {volts:g} V, "
                                        r"not within 10% of"):
        _compute(monkeypatch, tmp_path, TRI, lambda pad: _printed_log(pad, {(k, "pad"): volts}))


# InOut30mA pattern 1 is !c2p&!c2p_en&pad&p2c: pad held at 1 by the board, p2c follows it on
# the 1.2 V rail; the limit is 0.12 V
@pytest.mark.parametrize("volts, refused", [(1.2 - 0.11, False), (1.2 - 0.13, True)])
def test_p2c_follows_the_held_pad(monkeypatch, tmp_path, volts, refused):
    def log(pad):
        return _printed_log(pad, {(1, "p2c"): volts})
    if refused:
        with pytest.raises(DutyError, match=f"pattern !c2p&!c2p_en&pad&p2c: p2c is at {volts:g} V"):
            _compute(monkeypatch, tmp_path, INOUT, log)
    else:
        _compute(monkeypatch, tmp_path, INOUT, log)


def test_follower_not_printed_refused(monkeypatch, tmp_path):
    with pytest.raises(DutyError, match="pattern !c2p&c2p_en&!pad: pad is at None V"):
        _compute(monkeypatch, tmp_path, TRI, lambda pad: _printed_log(pad, drop=(2, "pad")))


def test_missing_pattern_block_refused(monkeypatch, tmp_path):
    with pytest.raises(DutyError, match="expected 6 pattern blocks"):
        _compute(monkeypatch, tmp_path, TRI, lambda pad: _printed_log(pad, blocks=5))


def test_compute_deck_sources_of_the_inputs_and_the_board_by_hand(monkeypatch, tmp_path):
    # design review R1: held through 50 ohm while disabled, released (1e12 ohm) while enabled
    _, _, calls = _compute(monkeypatch, tmp_path, INOUT, _printed_log)
    deck = calls[0]["deck"]
    assert ("V_c2p c2p 0 0\nV_c2p_en c2p_en 0 0\nV_pad pad_board 0 0\n"
            "R_hold_pad pad_board pad 1e+12\n") in deck
    assert deck.count("alter r_hold_pad = 50\n") == 4
    assert deck.count("alter r_hold_pad = 1e+12\n") == 2


# spice.run scans ngspice's messages: stepping is accepted only when asked for

def test_run_refuses_a_completed_stepping_unless_asked(monkeypatch, tmp_path):
    import subprocess

    def ngspice(cmd, **kw):
        return subprocess.CompletedProcess(cmd, 0, stdout="DONE\n",
                                           stderr=_messages("oplog/stepping_completed.txt"))

    monkeypatch.setattr(spice.shutil, "which", lambda name: "/nokit/ngspice")
    monkeypatch.setattr(spice.subprocess, "run", ngspice)
    with pytest.raises(spice.SpiceError, match="singular matrix"):
        spice.run(_nokit_kit(), tmp_path / "tran", "* nokit deck\n", "tran.sp")
    res = spice.run(_nokit_kit(), tmp_path / "op", "* nokit deck\n", "op.sp", op_stepping=True)
    assert res.log == "DONE\n"


# characterise.shifts_for hands duty.run the fresh netlist and the run folder of the corner and
# the make target, one pair a (corner, target), so that make's jobs side by side share no path

@pytest.mark.parametrize("target", ["netlist", "characterise", "duty"])
def test_shifts_for_runs_the_operating_points_in_the_corner_s_logic_op_folder(monkeypatch,
                                                                              tmp_path, target):
    from duty_drift import characterise
    from duty_drift.agepoint import load_agepoint
    monkeypatch.setattr(characterise, "BUILD", tmp_path / "build")
    kit = kitmod.load_kit("ihp-sg13g2")
    pad = kitmod.load_pad("ihp-sg13g2", TRI)
    prep = netlist.prepare(kit, TRI)
    age = load_agepoint()
    calls = []

    def run(*args):
        calls.append(args)
        return duty.DutyRun([], [], [], 0.0, 0.0, False, "", None)

    monkeypatch.setattr(characterise.duty, "run", run)
    shifted = characterise.shifts_for(kit, pad, prep, age, age.corner("eol"), target)
    [(_, _, _, fresh, probabilities, temp_k, folder)] = calls
    assert fresh == tmp_path / "build" / "netlists" / "_fresh" / "eol" / target / f"{TRI}.sp"
    assert fresh.read_text() == netlist.render(prep, {},
                                               [f"fresh netlist of {TRI} for the duty run"])
    assert (probabilities, temp_k) == (age.probabilities, age.corner("eol").temp_k)
    assert folder == tmp_path / "build" / "run" / "ihp-sg13g2" / TRI / "eol" / target / "logic_op"
    assert [p.name for p in fresh.parent.iterdir()] == [f"{TRI}.sp"]     # no temporary file
    assert (shifted.duties, shifted.shifts_v) == ([], {})

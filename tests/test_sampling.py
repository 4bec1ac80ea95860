"""The surrogate's sample target (duty_drift/sampling.py): the arcs it samples and what it refuses
before any ngspice session; and the run-log readers it counts steppings with
(spice.run_messages, steppings_completed, failure_lines). No ngspice: every path that would run
it fails the test. The fresh fragment written in tmp_path is tests/cases/surrogate/toy_pad_out.lib
with another cell's name."""
import pytest

from duty_drift import agepoint, characterise, sampling, spice
from duty_drift.agepoint import Corner
from duty_drift.kit import load_kit, load_pad
from duty_drift.surrogate import Group, Row, Samples, SurrogateError, samples_text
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

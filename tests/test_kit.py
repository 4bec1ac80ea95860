"""Kit, pad and age-point descriptions: unknown or missing inputs are refused by name."""
import shutil
from pathlib import Path

import pytest

from duty_drift import agepoint, kit
from duty_drift import spice

ROOT = Path(__file__).resolve().parent.parent


def test_unknown_kit_and_pad_are_refused():
    with pytest.raises(kit.ConfigError, match="unknown kit 'nokit'"):
        kit.load_kit("nokit")
    with pytest.raises(kit.ConfigError, match="unknown pad"):
        kit.load_pad("ihp-sg13g2", "nokit_IOPad")


def _pad_copy(tmp_path, monkeypatch, edit):
    (tmp_path / "pads" / "ihp-sg13g2").mkdir(parents=True)
    src = ROOT / "pads" / "ihp-sg13g2" / "sg13g2_IOPadOut4mA.toml"
    dst = tmp_path / "pads" / "ihp-sg13g2" / "sg13g2_IOPadOut4mA.toml"
    dst.write_text(edit(src.read_text()))
    monkeypatch.setattr(kit, "ROOT", tmp_path)


def test_input_pin_without_active_level_is_refused(tmp_path, monkeypatch):
    _pad_copy(tmp_path, monkeypatch, lambda t: t.replace('active = "high"', ""))
    with pytest.raises(kit.ConfigError, match="pins.c2p: an input pin states its active level"):
        kit.load_pad("ihp-sg13g2", "sg13g2_IOPadOut4mA")


def test_unknown_pad_key_is_refused(tmp_path, monkeypatch):
    _pad_copy(tmp_path, monkeypatch, lambda t: t.replace('domain = "vdd"', 'domain = "vdd"\npolarity = 1'))
    with pytest.raises(kit.ConfigError, match="unknown key"):
        kit.load_pad("ihp-sg13g2", "sg13g2_IOPadOut4mA")


def test_arc_on_an_unknown_pin_is_refused(tmp_path, monkeypatch):
    _pad_copy(tmp_path, monkeypatch, lambda t: t.replace('related_pin = "c2p"', 'related_pin = "oe"'))
    with pytest.raises(kit.ConfigError, match="related_pin 'oe' is not a pin"):
        kit.load_pad("ihp-sg13g2", "sg13g2_IOPadOut4mA")


def _agepoint(tmp_path, edit):
    text = (ROOT / "agepoints" / "default.toml").read_text()
    path = tmp_path / "age.toml"
    path.write_text(edit(text))
    return path


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("c2p = 0.3", "c2p = 1.0000001"), "outside"),
    (lambda t: t.replace("c2p = 0.3", "c2p = -0.0000001"), "outside"),
    (lambda t: t.replace("lifetime_s = 3.0e8", "lifetime_s = -1e-9"), "lifetime"),
    (lambda t: t.replace("temp_k = 400.0\nlifetime_s", "temp_k = 0.0\nlifetime_s"), "temperature"),
    (lambda t: t.replace("[probabilities]", "[probability]"), "unknown key"),
    (lambda t: t.replace("eta_v_per_s4", "eta_v"), "eta"),
])
def test_nonsense_age_points_are_refused(tmp_path, edit, message):
    with pytest.raises((kit.ConfigError, ValueError), match=message):
        agepoint.load_agepoint(_agepoint(tmp_path, edit))


def test_age_point_hash_follows_each_input(tmp_path):
    base = agepoint.load_agepoint()
    eol, ref = base.corner("eol"), base.corner("ref")
    other = agepoint.load_agepoint(_agepoint(tmp_path, lambda t: t.replace("c2p = 0.3", "c2p = 0.31")))
    assert other.hash(other.corner("eol")) != base.hash(eol)
    # a fresh corner does not depend on probabilities or eta
    assert other.hash(other.corner("ref")) == base.hash(ref)
    k = kit.load_kit("ihp-sg13g2")
    raw = dict(k.raw, nbti=dict(k.raw["nbti"], ea_ev=0.5))
    assert base.hash(eol, raw) != base.hash(eol, k.raw)


def test_a_failed_ngspice_run_is_an_error(tmp_path):
    k = kit.load_kit("ihp-sg13g2")
    deck = "* broken\nV1 a 0 1\nX1 a b nokit_cell\n.control\nop\necho DONE\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(k, tmp_path / "run", deck)


def test_a_deck_that_stops_early_is_an_error(tmp_path):
    k = kit.load_kit("ihp-sg13g2")
    deck = "* no DONE line\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="no DONE line"):
        spice.run(k, tmp_path / "run", deck)


def test_missing_ngspice_is_an_error(tmp_path, monkeypatch):
    k = kit.load_kit("ihp-sg13g2")
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run(k, tmp_path / "run", "* x\n.end\n")


def test_one_thread_a_run(tmp_path):
    """user time is about wall time for one transient of a kit cell (one thread a run)."""
    k = kit.load_kit("ihp-sg13g2")
    deck = "\n".join([
        "* one thread",
        spice.model_lines(k),
        "Vd d 0 1.2", "Vg g 0 pulse(0 1.2 0 1n 1n 5n 10n)",
        "Xp d g 0 0 sg13_lv_nmos w=1u l=0.13u",
        ".control", "tran 1p 200n", "echo DONE", ".endc", ".end"])
    res = spice.run(k, tmp_path / "run", deck)
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()
    assert res.user_s <= 1.3 * res.wall_s + 0.2

"""Kit, pad and age-point descriptions: unknown or missing inputs are refused by name.
Garbled pad files, age points and decks are cases in tests/cases/pads/, agepoints/ and spice/."""
import difflib
import re
import shutil
from pathlib import Path

import pytest

from duty_drift import agepoint, header, kit
from duty_drift import spice
from tests.casefile import case_path, case_text

ROOT = Path(__file__).resolve().parent.parent


def test_unknown_kit_and_pad_are_refused():
    with pytest.raises(kit.ConfigError, match="unknown kit 'nokit'"):
        kit.load_kit("nokit")
    with pytest.raises(kit.ConfigError, match="unknown pad"):
        kit.load_pad("ihp-sg13g2", "nokit_IOPad")


# Pad cases: pads/ihp-sg13g2/sg13g2_IOPadOut4mA.toml with one line edited; each is refused.
PAD_FILE = ROOT / "pads" / "ihp-sg13g2" / "sg13g2_IOPadOut4mA.toml"
# case, line(s) of the pad file it drops, line(s) it adds
PAD_CASES = {
    "pads/no_active_level.toml":
        (['active = "high"        # the probability given for c2p is that of c2p = 1'], []),
    "pads/unknown_pin_key.toml": ([], ["polarity = 1"]),
    "pads/arc_on_unknown_pin.toml": (['related_pin = "c2p"'], ['related_pin = "oe"']),
}
# Age-point cases: agepoints/default.toml with one line edited.
AGE_FILE = ROOT / "agepoints" / "default.toml"
SECTION_COMMENT = "   # per pin name: the probability that the pin is at its active level (pad file)"
AGE_CASES = {
    "agepoints/probability_above_1.toml": (["c2p = 0.3"], ["c2p = 1.0000001"]),
    "agepoints/probability_below_0.toml": (["c2p = 0.3"], ["c2p = -0.0000001"]),
    "agepoints/negative_lifetime.toml": (["lifetime_s = 3.0e8"], ["lifetime_s = -1e-9"]),
    "agepoints/zero_kelvin.toml": (["temp_k = 400.0"], ["temp_k = 0.0"]),
    "agepoints/misspelt_section.toml": (["[probabilities]" + SECTION_COMMENT],
                                        ["[probability]" + SECTION_COMMENT]),
    "agepoints/misspelt_eta_key.toml": (["eta_v_per_s4 = 2.063626242836e-4"],
                                        ["eta_v = 2.063626242836e-4"]),
    "agepoints/probability_0p31.toml": (["c2p = 0.3"], ["c2p = 0.31"]),
    "agepoints/unknown_pin.toml": (["c2p_en = 0.8      # the driver enabled"],
                                   ["c2pen = 0.8      # the driver enabled"]),
    "agepoints/out_0p31.toml": (["OUT = 0.3"], ["OUT = 0.31"]),
}


def _edits(case_rel: str, source: Path) -> tuple[list[str], list[str]]:
    """Lines of source that the case (less its first, describing line) drops, and lines it adds."""
    case_lines = case_text(case_rel).splitlines()[1:]
    diff = difflib.ndiff(source.read_text(encoding="utf-8").splitlines(), case_lines)
    dropped, added = [], []
    for line in diff:
        if line.startswith("- "):
            dropped.append(line[2:])
        elif line.startswith("+ "):
            added.append(line[2:])
    return dropped, added


@pytest.mark.parametrize("case_rel, source", [*((c, PAD_FILE) for c in PAD_CASES),
                                              *((c, AGE_FILE) for c in AGE_CASES)])
def test_case_differs_from_its_source_in_the_stated_lines_only(case_rel, source):
    """A case copied whole from a project file still tests one edit: a stale case fails here."""
    stated = {**PAD_CASES, **AGE_CASES}[case_rel]
    assert _edits(case_rel, source) == (list(stated[0]), list(stated[1])), \
        f"tests/cases/{case_rel} is out of step with {source.relative_to(ROOT)}"


def _load_pad_case(tmp_path, monkeypatch, case_rel):
    (tmp_path / "pads" / "ihp-sg13g2").mkdir(parents=True)
    pad_file = tmp_path / "pads" / "ihp-sg13g2" / "sg13g2_IOPadOut4mA.toml"
    shutil.copyfile(case_path(case_rel), pad_file)
    monkeypatch.setattr(kit, "ROOT", tmp_path)
    return kit.load_pad("ihp-sg13g2", "sg13g2_IOPadOut4mA")


def test_input_pin_without_active_level_is_refused(tmp_path, monkeypatch):
    with pytest.raises(kit.ConfigError, match="pins.c2p: an input pin states its active level"):
        _load_pad_case(tmp_path, monkeypatch, "pads/no_active_level.toml")


def test_unknown_pad_key_is_refused(tmp_path, monkeypatch):
    with pytest.raises(kit.ConfigError, match=r"pins.c2p: unknown key\(s\) \['polarity'\]"):
        _load_pad_case(tmp_path, monkeypatch, "pads/unknown_pin_key.toml")


def test_arc_on_an_unknown_pin_is_refused(tmp_path, monkeypatch):
    with pytest.raises(kit.ConfigError, match="related_pin 'oe' is not a pin"):
        _load_pad_case(tmp_path, monkeypatch, "pads/arc_on_unknown_pin.toml")


@pytest.mark.parametrize("case_rel, message", [
    ("agepoints/probability_above_1.toml", "outside"),
    ("agepoints/probability_below_0.toml", "outside"),
    ("agepoints/negative_lifetime.toml", "corner eol lifetime"),
    ("agepoints/zero_kelvin.toml", "corner eol temperature"),
    ("agepoints/misspelt_section.toml", "unknown key"),
    ("agepoints/misspelt_eta_key.toml", "eta"),
    ("agepoints/unknown_pin.toml", "probability given for 'c2pen', which is no pin"),
])
def test_nonsense_age_points_are_refused(case_rel, message):
    with pytest.raises((kit.ConfigError, ValueError), match=message):
        agepoint.load_agepoint(case_path(case_rel))


def test_age_point_hash_follows_each_input():
    base = agepoint.load_agepoint()
    eol, ref = base.corner("eol"), base.corner("ref")
    other = agepoint.load_agepoint(case_path("agepoints/probability_0p31.toml"))
    assert other.hash(other.corner("eol")) != base.hash(eol)
    # a fresh corner does not depend on probabilities or eta
    assert other.hash(other.corner("ref")) == base.hash(ref)
    k = kit.load_kit("ihp-sg13g2")
    raw = dict(k.raw, nbti=dict(k.raw["nbti"], ea_ev=0.5))
    assert base.hash(eol, raw) != base.hash(eol, k.raw)


def test_a_failed_ngspice_run_is_an_error(tmp_path):
    k = kit.load_kit("ihp-sg13g2")
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        spice.run(k, tmp_path / "run", case_text("spice/unknown_subckt.sp"))


def test_a_deck_that_stops_early_is_an_error(tmp_path):
    k = kit.load_kit("ihp-sg13g2")
    deck = case_text("spice/no_done_line.sp")
    with pytest.raises(spice.SpiceError, match="no DONE line"):
        spice.run(k, tmp_path / "run", deck)
    # the same deck with the closing echo runs: the missing echo is what is refused
    assert deck.count("\n.endc\n") == 1
    spice.run(k, tmp_path / "run", deck.replace("\n.endc\n", "\necho DONE\n.endc\n"))


def test_missing_ngspice_is_an_error(tmp_path, monkeypatch):
    k = kit.load_kit("ihp-sg13g2")
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run(k, tmp_path / "run", case_text("spice/title_only.sp"))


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


@pytest.mark.parametrize("cell", sorted(p.stem for p in
                                        (kit.ROOT / "pads" / "ihp-sg13g2").glob("*.toml")))
def test_pad_file_builds_every_arc_of_the_kit_liberty(cell):
    """Each pad file names every timing arc that the kit's typical pad Liberty has for the cell,
    with its timing_sense, and no other; each pin's function and three_state are the kit's."""
    k = kit.load_kit("ihp-sg13g2")
    pad = kit.load_pad("ihp-sg13g2", cell)
    info = header.read_header(k.liberty_ref, [cell]).cell(cell)
    kit_arcs = sorted((a.related_pin, a.pin, a.timing_type or "combinational", a.timing_sense)
                      for a in info.arcs)
    own_arcs = sorted((a["related_pin"], a["pin"], a["timing_type"], a["timing_sense"])
                      for a in pad.arcs)
    assert own_arcs == kit_arcs
    for pin, spec in pad.pins.items():
        attrs = info.pins[pin].attributes
        assert spec["direction"] == attrs["direction"]
        assert spec.get("function") == attrs.get("function")
        assert spec.get("three_state") == attrs.get("three_state")


def test_age_point_hash_of_a_kit_follows_its_own_pins_only():
    """The age point holds both kits' pins; a kit's netlists and fragments depend on its own."""
    base = agepoint.load_agepoint()
    other = agepoint.load_agepoint(case_path("agepoints/out_0p31.toml"))
    eol = base.corner("eol")
    ihp, sky = kit.load_kit("ihp-sg13g2"), kit.load_kit("sky130")
    assert other.hash(other.corner("eol"), ihp.raw) == base.hash(eol, ihp.raw)
    assert other.hash(other.corner("eol"), sky.raw) != base.hash(eol, sky.raw)
    assert base.describe(eol, "ihp-sg13g2")["probabilities"] == {"c2p": 0.3, "c2p_en": 0.8,
                                                                 "pad": 0.3}
    assert base.describe(eol, "sky130")["probabilities"] == {"OE_N": 0.8, "OUT": 0.3, "PAD": 0.3}
    with pytest.raises(kit.ConfigError, match="unknown kit 'nokit'"):
        base.describe(eol, "nokit")


def test_an_unknown_pin_s_probability_is_refused_naming_the_pad_files():
    with pytest.raises(kit.ConfigError, match=r"^" + re.escape(
            "unknown_pin.toml: probability given for 'c2pen', which is no pin of any pad file "
            "(pads/*/*.toml)") + r"$"):
        agepoint.load_agepoint(case_path("agepoints/unknown_pin.toml"))

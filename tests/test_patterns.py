"""Legal patterns of the three-state pads (design review R1), their `when` strings, signoff's
`legal`, Liberty booleans, the bench's side states and the pad-file rules for three-state pins.
No ngspice. Garbled pad files are cases in tests/cases/pads/."""
import difflib
import itertools
import math
import shutil
from pathlib import Path

import pytest

from duty_drift import characterise, duty, kit as kitmod
from duty_drift.characterise import CharError
from duty_drift.duty import DutyError
from duty_drift.kit import Kit, Pad
from tests.casefile import case_path, case_text

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
TRI = "sg13g2_IOPadTriOut16mA"
INOUT = "sg13g2_IOPadInOut30mA"
OUT4 = "sg13g2_IOPadOut4mA"
PADIN = "sg13g2_IOPadIn"
GPIO = "sky130_fd_io__top_gpiov2"

# the brief's probabilities: P(c2p = 1), P(driver enabled), P(board holds pad at 1)
P = {"c2p": 0.3, "c2p_en": 0.8, "pad": 0.3}


def _pad(cell):
    return kitmod.load_pad("sky130" if cell == GPIO else KIT, cell)


def _nokit_pad(pins, arcs=()):
    return Pad("nokit", "nokit_pad", list(pins), pins, list(arcs))


def _table(pats, pad):
    return [(p.when(pad), sorted(p.held), p.probability) for p in pats]


# legal patterns by hand

# (c2p, c2p_en) in product order, 0 before 1; pad held at 0 then 1 while c2p_en = 0:
#   !c2p !en  pad 0: 0.7*0.2*0.7 = 0.098    held c2p, c2p_en, pad
#   !c2p !en  pad 1: 0.7*0.2*0.3 = 0.042    held c2p, c2p_en, pad
#   !c2p  en  pad = c2p = 0: 0.7*0.8 = 0.56 held c2p, c2p_en
#    c2p !en  pad 0: 0.3*0.2*0.7 = 0.042
#    c2p !en  pad 1: 0.3*0.2*0.3 = 0.018
#    c2p  en  pad = c2p = 1: 0.3*0.8 = 0.24
# sum 0.098 + 0.042 + 0.56 + 0.042 + 0.018 + 0.24 = 1
ALL3 = ["c2p", "c2p_en", "pad"]
ENABLED = ["c2p", "c2p_en"]
HAND_TRI = [
    ("!c2p&!c2p_en&!pad", ALL3, 0.098),
    ("!c2p&!c2p_en&pad", ALL3, 0.042),
    ("!c2p&c2p_en&!pad", ENABLED, 0.56),
    ("c2p&!c2p_en&!pad", ALL3, 0.042),
    ("c2p&!c2p_en&pad", ALL3, 0.018),
    ("c2p&c2p_en&pad", ENABLED, 0.24),
]
# InOut30mA: the same patterns; p2c (pad file order: c2p, c2p_en, pad, p2c) follows pad
HAND_INOUT = [
    ("!c2p&!c2p_en&!pad&!p2c", ALL3, 0.098),
    ("!c2p&!c2p_en&pad&p2c", ALL3, 0.042),
    ("!c2p&c2p_en&!pad&!p2c", ENABLED, 0.56),
    ("c2p&!c2p_en&!pad&!p2c", ALL3, 0.042),
    ("c2p&!c2p_en&pad&p2c", ALL3, 0.018),
    ("c2p&c2p_en&pad&p2c", ENABLED, 0.24),
]


@pytest.mark.parametrize("cell, hand", [(TRI, HAND_TRI), (INOUT, HAND_INOUT)])
def test_legal_patterns_hand_count(cell, hand):
    pad = _pad(cell)
    got = _table(duty.legal_patterns(pad, P), pad)
    assert [(w, h) for w, h, _ in got] == [(w, sorted(h)) for w, h, _ in hand]
    for (w, _, p_got), (_, _, p_hand) in zip(got, hand):
        assert p_got == pytest.approx(p_hand, abs=1e-15), w
    assert math.fsum(p for _, _, p in got) == pytest.approx(1.0, abs=1e-15)


@pytest.mark.parametrize("cell", [TRI, INOUT])
@pytest.mark.parametrize("probs", [P, {"c2p": 0.0, "c2p_en": 1.0, "pad": 1.0},
                                   {"c2p": 1.0, "c2p_en": 0.0, "pad": 0.0}])
def test_enabled_pad_never_differs_from_c2p(cell, probs):
    # R1: c2p_en = 1 with pad != c2p is not a pattern; p2c = pad in every pattern
    pad = _pad(cell)
    pats = duty.legal_patterns(pad, probs)
    assert len(pats) == 6
    for pat in pats:
        v = pat.values
        if v["c2p_en"]:
            assert v["pad"] == v["c2p"] and "pad" not in pat.held, pat
        if "p2c" in pad.pins:
            assert v["p2c"] == v["pad"] and "p2c" not in pat.held, pat
    assert math.fsum(p.probability for p in pats) == pytest.approx(1.0, abs=1e-15)


# unequal c2p and pad probabilities, both orders (c2p_en = 0.8):
#   c2p 0.3, pad 0.6: !c2p!en!pad 0.7*0.2*0.4 = 0.056, !c2p!en pad 0.7*0.2*0.6 = 0.084,
#     !c2p en 0.7*0.8 = 0.56, c2p!en!pad 0.3*0.2*0.4 = 0.024, c2p!en pad 0.3*0.2*0.6 = 0.036,
#     c2p en 0.3*0.8 = 0.24
#   c2p 0.6, pad 0.3: 0.4*0.2*0.7 = 0.056, 0.4*0.2*0.3 = 0.024, 0.4*0.8 = 0.32,
#     0.6*0.2*0.7 = 0.084, 0.6*0.2*0.3 = 0.036, 0.6*0.8 = 0.48
@pytest.mark.parametrize("p_c2p, p_pad, hand", [
    (0.3, 0.6, [0.056, 0.084, 0.56, 0.024, 0.036, 0.24]),
    (0.6, 0.3, [0.056, 0.024, 0.32, 0.084, 0.036, 0.48]),
])
def test_c2p_and_pad_probabilities_are_not_interchanged(p_c2p, p_pad, hand):
    pad = _pad(TRI)
    pats = duty.legal_patterns(pad, {"c2p": p_c2p, "c2p_en": 0.8, "pad": p_pad})
    assert [p.when(pad) for p in pats] == [w for w, _, _ in HAND_TRI]
    for pat, p in zip(pats, hand):
        assert pat.probability == pytest.approx(p, abs=1e-15), pat.when(pad)
    assert math.fsum(p.probability for p in pats) == pytest.approx(1.0, abs=1e-15)


def test_board_level_of_an_active_low_three_state_pin():
    # pad active low: 0.3 is P(pad = 0); !c2p!en!pad 0.7*0.2*0.3 = 0.042, !c2p!en pad 0.7*0.2*0.7 = 0.098
    pad = _pad(TRI)
    pins = dict(pad.pins, pad=dict(pad.pins["pad"], active="low"))
    low = Pad("nokit", "nokit_tri", pad.ports, pins, [])
    pats = duty.legal_patterns(low, P)
    assert pats[0].probability == pytest.approx(0.042, abs=1e-15)
    assert pats[1].probability == pytest.approx(0.098, abs=1e-15)


def test_missing_board_probability_refused():
    with pytest.raises(DutyError, match="no probability given for pin pad"):
        duty.legal_patterns(_pad(TRI), {"c2p": 0.3, "c2p_en": 0.8})


@pytest.mark.parametrize("p", [1.0000001, -1e-7, float("nan")])
def test_board_probability_outside_0_1_refused(p):
    with pytest.raises(DutyError, match="probability of pad"):
        duty.legal_patterns(_pad(INOUT), dict(P, pad=p))


# _follow

def test_follow_resolves_a_chain_in_any_order():
    pins = {"z": {"follows": "y"}, "y": {"follows": "a"}, "a": {}}
    values = {"a": 1}
    duty._follow(_nokit_pad(pins), values)
    assert values == {"a": 1, "y": 1, "z": 1}


@pytest.mark.parametrize("pins", [
    {"a": {}, "y": {"follows": "q"}},            # follows no pin of the pad
    {"a": {}, "y": {"follows": "z"}, "z": {"follows": "y"}},   # a loop
    {"a": {}, "y": {}},                          # states nothing to follow
])
def test_follow_of_no_valued_pin_refused(pins):
    with pytest.raises(DutyError, match="follow no valued pin"):
        duty._follow(_nokit_pad(pins), {"a": 0})


# signoff's legal

@pytest.mark.parametrize("cell", [TRI, OUT4, PADIN])
def test_legal_expression_empty_when_every_combination_is_legal(cell):
    assert duty.legal_expression(_pad(cell)) == ""


# InOut30mA drives c2p, c2p_en, pad; illegal are c2p_en = 1 with pad != c2p: (0,1,1), (1,1,0)
LEGAL_INOUT = ("(!c2p & !c2p_en & !pad) | (!c2p & !c2p_en & pad) | (!c2p & c2p_en & !pad) | "
               "(c2p & !c2p_en & !pad) | (c2p & !c2p_en & pad) | (c2p & c2p_en & pad)")


def test_legal_expression_inout30ma():
    pad = _pad(INOUT)
    expr = duty.legal_expression(pad)
    assert expr == LEGAL_INOUT
    legal = {(0, 0, 0), (0, 0, 1), (0, 1, 0), (1, 0, 0), (1, 0, 1), (1, 1, 1)}
    assert legal == {tuple(p.values[x] for x in ALL3) for p in duty.legal_patterns(pad, P)}
    for combo in itertools.product((0, 1), repeat=3):
        assert duty.liberty_bool(expr, dict(zip(ALL3, combo))) == int(combo in legal), combo


# Liberty booleans

@pytest.mark.parametrize("text, table", [
    ("!a", [1, 1, 0, 0]), ("a'", [1, 1, 0, 0]), ("b", [0, 1, 0, 1]),
    ("a & b", [0, 0, 0, 1]), ("a * b", [0, 0, 0, 1]),
    ("a | b", [0, 1, 1, 1]), ("a + b", [0, 1, 1, 1]),
    ("a ^ b", [0, 1, 1, 0]), ("0", [0, 0, 0, 0]), ("1", [1, 1, 1, 1]),
    ("(a)", [0, 0, 1, 1]), ("!!a", [0, 0, 1, 1]), ("a''", [0, 0, 1, 1]),
    ("(a & b)'", [1, 1, 1, 0]), ("(a | b)' | a & b", [1, 0, 0, 1]), ("a&!b", [0, 0, 1, 0]),
])
def test_liberty_bool_operators(text, table):
    # table over (a, b) = (0,0), (0,1), (1,0), (1,1)
    got = [duty.liberty_bool(text, {"a": a, "b": b}) for a, b in itertools.product((0, 1), repeat=2)]
    assert got == table


@pytest.mark.parametrize("text, values, want", [
    ("a | b & c", {"a": 1, "b": 0, "c": 0}, 1),   # a | (b & c); (a | b) & c would be 0
    ("a & b | c", {"a": 0, "b": 0, "c": 1}, 1),   # (a & b) | c; a & (b | c) would be 0
    ("a ^ b | c", {"a": 1, "b": 0, "c": 1}, 1),   # (a ^ b) | c; a ^ (b | c) would be 0
    ("a | b ^ c", {"a": 1, "b": 1, "c": 1}, 1),   # a | (b ^ c); (a | b) ^ c would be 0
    ("a ^ (b & c)", {"a": 1, "b": 1, "c": 0}, 1),
])
def test_liberty_bool_precedence_below_or(text, values, want):
    assert duty.liberty_bool(text, values) == want


# OpenSTA's Liberty expression parser (liberty/LibertyExprParse.yy) ranks ^ above & above |;
# the sta on this machine prints "a ^ b & c" as (a^b)*c for a pin of a nokit library
@pytest.mark.parametrize("text, values", [
    ("a ^ b & c", {"a": 1, "b": 1, "c": 0}),
    ("a & b ^ c", {"a": 0, "b": 0, "c": 1}),
])
def test_liberty_bool_xor_binds_tighter_than_and_as_opensta_reads_it(text, values):
    assert duty.liberty_bool(text, values) == 0


@pytest.mark.parametrize("text, message", [
    ("(a & b", "unbalanced parentheses"),
    ("a & b)", r"unexpected '\)'"),
    ("a & q", "pin q has no value"),
    ("a & # b", "unexpected '#'"),
    ("a &", "unexpected None"),
    ("a b", "unexpected 'b'"),     # Liberty's space-as-and is not read: refused, not misread
    ("", "unexpected None"),
    ("   ", "unexpected None"),
])
def test_liberty_bool_garbled_refused(text, message):
    with pytest.raises(DutyError, match=message):
        duty.liberty_bool(text, {"a": 1, "b": 1})


# side states of the timed arcs

@pytest.mark.parametrize("cell, related_pin, pin, hand", [
    (TRI, "c2p", "pad", {"c2p_en": 1}),
    (INOUT, "c2p", "pad", {"c2p_en": 1}),
    (INOUT, "pad", "p2c", {"c2p": 0, "c2p_en": 0}),   # first of c2p = 0, 1 in pattern order
    (OUT4, "c2p", "pad", {}),
    (PADIN, "pad", "p2c", {}),
])
def test_side_state_by_hand(cell, related_pin, pin, hand):
    assert duty.side_state(_pad(cell), related_pin, pin) == hand


# a nokit three-state pad, enable en active high ("en'") or active low ("en"): the level of en
# that lets y follow a is the later (1) or the earlier (0) one in pattern order
TRI_PINS = {"a": {"direction": "input", "domain": "vdd", "active": "high"},
            "en": {"direction": "input", "domain": "vdd", "active": "high"},
            "y": {"direction": "output", "domain": "iovdd", "three_state": "en'",
                  "follows": "a", "active": "high"}}


@pytest.mark.parametrize("three_state, hand", [("en'", {"en": 1}), ("en", {"en": 0})])
def test_side_state_enable_level_both_orders(three_state, hand):
    pins = dict(TRI_PINS, y=dict(TRI_PINS["y"], three_state=three_state))
    assert duty.side_state(_nokit_pad(pins), "a", "y") == hand


def test_side_state_without_a_following_pattern_refused():
    # y follows a: under b = 0 it is 0 and under b = 1 it is 1 for neither level of b
    pins = {"a": {"direction": "input", "domain": "vdd", "active": "high"},
            "b": {"direction": "input", "domain": "vdd", "active": "high"},
            "y": {"direction": "output", "domain": "vdd", "follows": "a"}}
    pad = _nokit_pad(pins)
    assert duty.side_state(pad, "a", "y") == {"b": 0}
    with pytest.raises(DutyError, match="no legal pattern lets y follow b"):
        duty.side_state(pad, "b", "y")


# pin capacitance side states

@pytest.mark.parametrize("cell, pin, hand", [
    (TRI, "c2p", {"c2p_en": 0, "pad": 0}),
    (TRI, "c2p_en", {"c2p": 0, "pad": 0}),
    (TRI, "pad", {"c2p": 0, "c2p_en": 0}),
    (INOUT, "c2p", {"c2p_en": 0, "pad": 0}),
    (INOUT, "c2p_en", {"c2p": 0, "pad": 0}),
    (INOUT, "pad", {"c2p": 0, "c2p_en": 0}),
    # sky130's OE_N is active low: the driver is off at OE_N = 1
    (GPIO, "PAD", {"OUT": 0, "OE_N": 1}),
    (GPIO, "OUT", {"OE_N": 1, "PAD": 0}),
    (GPIO, "OE_N", {"OUT": 0, "PAD": 0}),
])
def test_cap_side_state_by_hand(cell, pin, hand):
    assert characterise.cap_side_state(_pad(cell), pin) == hand


@pytest.mark.parametrize("cell, measured", [(TRI, ["c2p", "c2p_en", "pad"]),
                                            (INOUT, ["c2p", "c2p_en", "pad"])])
def test_pins_whose_capacitance_is_taken(cell, measured):
    # characterise takes it on inputs and three-state pins (p2c of InOut30mA is an output)
    pad = _pad(cell)
    assert [p for p, s in pad.pins.items()
            if s["direction"] == "input" or p in pad.three_state()] == measured


@pytest.mark.parametrize("three_state, error, message", [
    ("c2p_en", CharError, "pin pad: its driver is not off with the inputs at their inactive"),
    ("c2p_en &", DutyError, "unexpected None"),
    ("oe'", DutyError, "pin oe has no value"),
])
def test_cap_side_state_with_driver_on_or_garbled_refused(three_state, error, message):
    pad = _pad(TRI)
    pins = dict(pad.pins, pad=dict(pad.pins["pad"], three_state=three_state))
    with pytest.raises(error, match=message):
        characterise.cap_side_state(Pad("nokit", "nokit_tri", pad.ports, pins, []), "pad")


# held sources and arc names

def _nokit_kit():
    return Kit(name="nokit", raw={}, cell_spice="", liberty_ref="", diode_models="",
               model_dir="", models=[], osdi=[], process="tt",
               supplies={"vdd": 1.2, "iovdd": 3.3, "vss": 0.0, "iovss": 0.0},
               substrate="iovss", devices={}, spice_options="",
               steps_per_stop={c: 2000 for c in kitmod.STEP_CLASSES})


def test_held_lines_input_directly_three_state_pin_through_the_board():
    pad = _pad(INOUT)
    text = characterise.held_lines(_nokit_kit(), pad, {"c2p": 1, "c2p_en": 0, "pad": 1})
    assert text.splitlines() == ["V_held_c2p c2p 0 1.2",
                                 "V_held_c2p_en c2p_en 0 0",
                                 "V_board_pad pad_board 0 3.3",
                                 f"R_hold_pad pad_board pad {duty.R_HELD:g}"]
    assert characterise.held_lines(_nokit_kit(), pad, {}) == ""


def test_arc_key_names_each_arc_of_the_three_state_pads_once():
    keys = {cell: [characterise.arc_key(a) for a in _pad(cell).arcs] for cell in (TRI, INOUT)}
    assert keys[TRI] == ["c2p->pad", "c2p_en->pad three_state_enable",
                         "c2p_en->pad three_state_disable"]
    assert keys[INOUT] == keys[TRI] + ["pad->p2c"]


# pad-file rules for three-state pins: the real pad files with the stated lines edited

PAD_DIR = ROOT / "pads" / KIT
# case, source pad, line(s) of it the case drops, line(s) it adds
PAD_CASES = {
    "pads/inout_without_three_state.toml": (
        INOUT, ["three_state = \"c2p_en'\"   # as in the kit's Liberty: undriven while c2p_en = 0"],
        []),
    "pads/input_with_three_state.toml": (INOUT, [], ["three_state = \"c2p_en'\""]),
    "pads/three_state_without_follows.toml": (
        TRI, ['follows = "c2p"           # design review R1: while enabled, pad = c2p'], []),
    "pads/three_state_without_active.toml": (
        TRI, ['active = "high"           # while disabled, the board holds the pad: the '
              'probability given for pad is that of pad = 1'], []),
}


def _edits(case_rel, source):
    case_lines = case_text(case_rel).splitlines()[1:]
    dropped, added = [], []
    for line in difflib.ndiff(source.read_text(encoding="utf-8").splitlines(), case_lines):
        if line.startswith("- "):
            dropped.append(line[2:])
        elif line.startswith("+ "):
            added.append(line[2:])
    return dropped, added


@pytest.mark.parametrize("case_rel", list(PAD_CASES))
def test_case_differs_from_its_pad_file_in_the_stated_lines_only(case_rel):
    cell, dropped, added = PAD_CASES[case_rel]
    assert _edits(case_rel, PAD_DIR / f"{cell}.toml") == (dropped, added), \
        f"tests/cases/{case_rel} is out of step with pads/{KIT}/{cell}.toml"


@pytest.mark.parametrize("case_rel, message", [
    ("pads/inout_without_three_state.toml", "pins.pad: an inout pin states its three_state"),
    ("pads/input_with_three_state.toml", "pins.c2p: an input pin has no three_state driver"),
    # one message for both: it names the pin and both keys, not the one missing
    ("pads/three_state_without_follows.toml", "pins.pad: a three-state pin states"),
    ("pads/three_state_without_active.toml", "pins.pad: a three-state pin states"),
])
def test_three_state_pad_file_refused(tmp_path, monkeypatch, case_rel, message):
    cell = PAD_CASES[case_rel][0]
    (tmp_path / "pads" / KIT).mkdir(parents=True)
    shutil.copyfile(case_path(case_rel), tmp_path / "pads" / KIT / f"{cell}.toml")
    monkeypatch.setattr(kitmod, "ROOT", tmp_path)
    with pytest.raises(kitmod.ConfigError, match=message):
        kitmod.load_pad(KIT, cell)


@pytest.mark.parametrize("cell", [TRI, INOUT])
def test_real_three_state_pad_files_load(cell):
    pad = _pad(cell)
    assert pad.three_state() == ["pad"]
    assert pad.inputs() == ["c2p", "c2p_en"]


# outputs and the arc that gives a pin's capacitance ramp

@pytest.mark.parametrize("cell, outputs", [(TRI, ["pad"]), (INOUT, ["pad", "p2c"]),
                                           (OUT4, ["pad"]), (PADIN, ["p2c"])])
def test_outputs_are_output_and_inout_pins(cell, outputs):
    assert _pad(cell).outputs() == outputs


@pytest.mark.parametrize("cell, pin, arc", [
    (TRI, "c2p", ("c2p", "pad", "combinational", None)),
    (TRI, "c2p_en", ("c2p_en", "pad", "three_state_enable", None)),    # the first of its two arcs
    (TRI, "pad", ("c2p", "pad", "combinational", None)),                # ends there only
    (INOUT, "pad", ("pad", "p2c", "combinational", None)),              # starts one, ends three
    (INOUT, "p2c", ("pad", "p2c", "combinational", None)),
])
def test_any_arc_at_prefers_an_arc_that_starts_at_the_pin(cell, pin, arc):
    assert characterise._any_arc_at(_pad(cell), pin) == arc


def test_any_arc_at_a_pin_on_no_arc_refused():
    pad = _pad(TRI)
    with pytest.raises(CharError, match="pin c2p_en is on no arc"):
        characterise._any_arc_at(Pad("nokit", "nokit_tri", pad.ports, pad.pins,
                                     pad.arcs[:1]), "c2p_en")


# characterise's pin entries, with stand-ins for the netlist, the arcs and the capacitance run

@pytest.mark.parametrize("cell, slews", [
    # the kit's least slew of the arc at the pin: 0.02 ns on c2p->pad and c2p_en->pad,
    # 0.12 ns on pad->p2c (its last is 3.5 ns)
    (TRI, {"c2p": 0.02, "c2p_en": 0.02, "pad": 0.02}),
    (INOUT, {"c2p": 0.02, "c2p_en": 0.02, "pad": 0.12}),
])
def test_characterise_pins_of_the_three_state_pads(monkeypatch, tmp_path, cell, slews):
    from duty_drift import header
    from duty_drift.agepoint import load_agepoint
    from duty_drift.netlist import Prepared
    pad = _pad(cell)
    kit = kitmod.load_kit(KIT)
    age = load_agepoint()
    nl = tmp_path / "nokit.sp"
    nl.write_text("* stand-in netlist\n")
    prep = Prepared(kit="nokit", cell=cell, ports=list(pad.ports), leaves=[], pmos=[],
                    adaptations=[], antenna_text="")
    taken = {}

    c_pads = {}

    def arc_stand_in(kit, pad, arc, prep, netlist_file, corner, th, i1, i2, c_pad_pf=None,
                     workers=1, part=None, refine_rule="both"):
        c_pads[characterise.arc_key(arc)] = c_pad_pf
        return {"arc": characterise.arc_key(arc)}, {"grid": (i1[0], i2[0])}

    def cap_stand_in(kit, pad, pin, prep, netlist_file, corner, th, slew_ns, part=None):
        taken[pin] = slew_ns
        return {"rise_capacitance_pf": 0.5, "fall_capacitance_pf": 0.25}

    monkeypatch.setattr(characterise, "write_netlist",
                        lambda *a, **kw: (nl, prep, characterise.Shifted([], {}, None)))
    monkeypatch.setattr(characterise, "characterise_arc", arc_stand_in)
    monkeypatch.setattr(characterise, "pin_capacitance", cap_stand_in)
    char, figures = characterise.characterise(
        kit, pad, age, age.corners["ref"], header.read_header(kit.liberty_ref, [cell]),
        "r20261220T0000Z-000000")
    caps = {"rise_capacitance_pf": 0.5, "fall_capacitance_pf": 0.25}
    pins = {"c2p": {"direction": "input", **caps},
            "c2p_en": {"direction": "input", **caps},
            "pad": {"direction": pad.pins["pad"]["direction"], **caps, "function": "c2p",
                    "three_state": "c2p_en'"}}
    if cell == INOUT:
        pins["p2c"] = {"direction": "output", "function": "pad"}
    assert char["pins"] == pins
    assert taken == slews
    assert [a["arc"] for a in char["arcs"]] == [characterise.arc_key(a) for a in pad.arcs]
    assert set(figures) == {a["arc"] for a in char["arcs"]} | {"duty", "netlist_sha256"}
    # the disable arc gets the pad pin's own capacitance, the mean of 0.5 and 0.25 pF; no other
    assert c_pads.pop("c2p_en->pad three_state_disable") == 0.375
    assert set(c_pads.values()) == {None}


# three-state benches with a stand-in for ngspice: the deck's points by hand, and the four
# values measured from waveforms of known shape

# nokit thresholds: input and output at 50%, slew at 20% and 80%, slew_derate 0.5; a slew of
# 0.4 ns is a ramp of 0.4 * 0.5 / 0.6 = 0.333333 ns
NOKIT_TH = characterise.measure.Thresholds(50.0, 50.0, 20.0, 80.0, 0.5)
# the stand-in pad starts its edge this long after the input's 50% and ramps over this time
# (ns): rising (0.2, 0.5), falling (0.3, 0.8)
EDGE_NS = {True: (0.2, 0.5), False: (0.3, 0.8)}
# in a disable, the driver's current falls linearly from 3 mA (towards its level) to 0 over the
# same window as the pad's voltage; the pin's current is the driver's less C_pad dv/dt
STAND_IN_DRIVER_A = 3e-3
STAND_IN_C_PAD_PF = 0.2


def no_run_cache_for(monkeypatch):
    from tests.conftest import _run_measured_uncached
    monkeypatch.setattr(characterise, "run_measured", _run_measured_uncached)


def _stand_in_ngspice(decks, v_out=3.3, step_ns=0.0005):
    """A stand-in for spice.run on decks/three_state.sp: per point, the enable ramp as the deck
    alters it and a pad that ramps from its start level to its end level EDGE_NS after the
    input's 50%; enable: from the pull rail to the data level, disable: from the data level to
    the pull rail, the driver's current falling over the same window (i(vsense) is the current
    into the pad pin)."""
    import re as _re
    import numpy as np

    def run(kit, folder, deck_text, deck_name="deck.sp", op_stepping=False, on_line=None):
        decks.append(deck_text)
        folder.mkdir(parents=True, exist_ok=True)
        enable = "three_state_enable" in deck_text.split("\n", 1)[0]
        for block in deck_text.split("alter @ven[pulse] = ")[1:]:
            en = [float(x.rstrip("n")) for x in _re.match(r"\[ (.*?) \]", block)[1].split()]
            v1, v2, td, ramp = en[:4]
            level = float(_re.search(r"alter vdata dc = (\S+)", block)[1]) > 0
            pull = float(_re.search(r"alter vpullrail dc = (\S+)", block)[1])
            tstop = float(_re.search(r"^tran \S+ (\S+)n", block, _re.M)[1])
            wave = _re.search(r"^wrdata (\S+) ", block, _re.M)[1]
            start, end = (pull, v_out * level) if enable else (v_out * level, pull)
            delay, slope = EDGE_NS[end > start]
            t = np.arange(0.0, tstop + step_ns / 2, step_ns)
            vi = v1 + (v2 - v1) * np.clip((t - td) / ramp, 0.0, 1.0)
            share = np.clip((t - td - ramp / 2 - delay) / slope, 0.0, 1.0)
            vo = start + (end - start) * share
            i_out = 0.0 * t
            if not enable:
                dvdt = np.gradient(vo, t * 1e-9)
                i_drv = STAND_IN_DRIVER_A * (1 if level else -1) * (1 - share)
                i_out = i_drv - STAND_IN_C_PAD_PF * 1e-12 * dvdt
            rows = "\n".join(f"{a * 1e-9:.9e} {b:.9e} {c:.9e} {-d:.9e}"
                             for a, b, c, d in zip(t, vi, vo, i_out))
            (folder / wave).write_text("time v(c2p_en) v(pad) i(vsense)\n" + rows + "\n")
        return characterise.spice.RunResult(folder, "DONE\n", 1.5, 2.5)
    return run


def _sweep(monkeypatch, tmp_path, timing_type, points):
    pad = _pad(TRI)
    arc = next(a for a in pad.arcs if a["timing_type"] == timing_type)
    prep = characterise.netlist.Prepared(kit="nokit", cell=TRI, ports=list(pad.ports),
                                         leaves=[], pmos=[], adaptations=[], antenna_text="")
    decks = []
    monkeypatch.setattr(characterise.spice, "run", _stand_in_ngspice(decks))
    no_run_cache_for(monkeypatch)
    values = characterise.sweep(_nokit_kit(), pad, arc, prep, Path("nokit.sp"),
                                characterise.Corner("nokit", 298.15, 0.0), NOKIT_TH, points,
                                tmp_path / timing_type, STAND_IN_C_PAD_PF)
    return values, decks


# one point, slew 0.4 ns (ramp 0.333333 ns), 2 pF: tstop = td + ramp + settle_base_ns 4 +
# settle_ns_per_pf * 2; enable: 1 + 0.333333 + 4 + 1.6 = 6.93333 ns, disable (0.3 ns a pF):
# 0.5 + 0.333333 + 4 + 0.6 = 5.43333 ns; width 2 tstop, period 4 tstop, steps tstop / 2000
ENABLE_POINT_1 = """\
alter @ven[pulse] = [ 0 1.2 1n 0.333333n 0.333333n 13.8667n 27.7333n ]
alter vdata dc = 1.2
alter vpullrail dc = 0
alter @vgpull[pulse] = [ 0.001 0 0.3n 0.2n 0.2n 13.8667n 27.7333n ]
alter cload = 2p
tran 0.003467n 6.93333n 0 0.003467n
rusage trantime
wrdata p0h.txt v(c2p_en) v(pad) i(vsense)
destroy all"""
DISABLE_POINT_0 = """\
alter @ven[pulse] = [ 1.2 0 0.5n 0.333333n 0.333333n 10.8667n 21.7333n ]
alter vdata dc = 0
alter vpullrail dc = 3.3
alter @vgpull[pulse] = [ 0.001 0.001 0.3n 0.2n 0.2n 10.8667n 21.7333n ]
alter cload = 2p
tran 0.002717n 5.43333n 0 0.002717n
rusage trantime
wrdata p0l.txt v(c2p_en) v(pad) i(vsense)
destroy all"""


@pytest.mark.parametrize("timing_type, first, second", [
    # c2p_en rises at 1 ns; the 1 kohm pull (0.001 S) is released at 0.3 ns over 0.2 ns
    ("three_state_enable", ENABLE_POINT_1, "alter vdata dc = 0\nalter vpullrail dc = 3.3\n"),
    # c2p_en falls at 0.5 ns; the pull stays on
    ("three_state_disable", DISABLE_POINT_0.replace("vdata dc = 0", "vdata dc = 1.2")
     .replace("vpullrail dc = 3.3", "vpullrail dc = 0").replace("p0l", "p0h"),
     "alter vdata dc = 0\nalter vpullrail dc = 3.3\n"),
])
def test_three_state_deck_points_by_hand(monkeypatch, tmp_path, timing_type, first, second):
    _, decks = _sweep(monkeypatch, tmp_path, timing_type, [characterise.Point(0.4, 2.0)])
    deck = decks[0]
    assert deck.count("alter @ven[pulse]") == 2            # data at 1, then at 0
    assert first in deck
    assert second in deck.split(first)[1]
    assert "a pull of 1000 ohm" in deck and "10% of its value just before" in deck
    assert "Vsense pad pad_dut 0" in deck and "\nXdut vss vdd iovss iovdd c2p c2p_en pad_dut " in deck
    assert "V_held_" not in deck and "R_hold_" not in deck     # no other input to hold


def test_disable_point_at_data_0_by_hand(monkeypatch, tmp_path):
    _, decks = _sweep(monkeypatch, tmp_path, "three_state_disable", [characterise.Point(0.4, 2.0)])
    assert DISABLE_POINT_0 in decks[0]


# by hand from EDGE_NS and NOKIT_TH: the pad's 50% is delay + ramp / 2 after the input's, its
# 20%-80% time 0.6 ramp, / 0.5 (slew_derate). A disable: the driver's current at 10% is 0.9 ramp
# after the edge starts, its 80%-20% time 0.6 ramp / 0.5; the pad is 10% of the swing off its
# level 0.1 ramp after the edge starts (the voltage criterion, voltage_cell_*)
@pytest.mark.parametrize("timing_type, hand", [
    ("three_state_enable", {"cell_rise": 0.2 + 0.25, "rise_transition": 0.6,
                            "cell_fall": 0.3 + 0.4, "fall_transition": 0.96}),
    # cell_rise is 0 -> Z (pulled up, the pad rises), cell_fall 1 -> Z
    ("three_state_disable", {"cell_rise": 0.2 + 0.45, "rise_transition": 0.6,
                             "cell_fall": 0.3 + 0.72, "fall_transition": 0.96,
                             "voltage_cell_rise": 0.2 + 0.05, "voltage_cell_fall": 0.3 + 0.08}),
])
def test_three_state_values_from_stand_in_waveforms(monkeypatch, tmp_path, timing_type, hand):
    points = [characterise.Point(0.4, 2.0), characterise.Point(1.2, 5.0)]
    values, _ = _sweep(monkeypatch, tmp_path, timing_type, points)
    assert values.pop("_cost") == {"user_s": 1.5, "wall_s": 2.5, "points": 4, "cached": False,
                                       "tran_s": None, "op_stepped": 0}
    assert set(values) == {(0.4, 2.0), (1.2, 5.0)}
    for got in values.values():
        assert set(got) == set(hand)
        for name, want in hand.items():
            assert got[name] == pytest.approx(want, abs=1e-6), name


# disable_edge on a waveform of known shape: the pad at v0 until 1 ns, then 1 ns ramps to the
# other rail; the input c2p_en falls 1.2 -> 0 V over 0.5 to 0.7 ns (50% at 0.6 ns)

def _disable_wave(v0, v_end, step_ns=0.001):
    import numpy as np
    t = np.arange(0.0, 5.0 + step_ns / 2, step_ns)
    vi = 1.2 * (1 - np.clip((t - 0.5) / 0.2, 0.0, 1.0))
    vo = v0 + (v_end - v0) * np.clip(t - 1.0, 0.0, 1.0)
    return t * 1e-9, vi, vo


@pytest.mark.parametrize("level, v0, v_end, delay", [
    # rising from 0: ends at 0.33 V, at 1.1 ns
    (0, 0.0, 3.3, 0.5),
    # falling from 3.3 V: ends at 2.97 V
    (1, 3.3, 0.0, 0.5),
    # from 0.32 V (inside 10% of 3.3 V), 2.98 V a ns: the disable ends at 0.32 + 0.33 V, at
    # 1 + 0.33 / 2.98 ns
    (0, 0.32, 3.3, 0.4 + 0.33 / 2.98),
    # 10% of the swing below 0 V, as the check computes it: within, so taken; 3.63 V a ns
    (0, -0.1 * 3.3, 3.3, 0.4 + 0.33 / 3.63),
])
def test_disable_edge_by_hand(level, v0, v_end, delay):
    t, vi, vo = _disable_wave(v0, v_end)
    got = characterise.disable_edge(t, vi, vo, 1.2, 3.3, False, level, 0.4e-9,
                                    characterise.measure.Thresholds(), "nokit")
    assert got == pytest.approx(delay * 1e-9, abs=1e-15)


@pytest.mark.parametrize("level, v0", [(0, 0.34), (1, 3.3 - 0.34), (0, -0.34)])
def test_disable_edge_from_past_10_percent_of_the_driven_level_refused(level, v0):
    t, vi, vo = _disable_wave(v0, 3.3 * (1 - level))
    with pytest.raises(characterise.measure.MeasureError,
                       match=rf"nokit: the pad is at {v0:.4g} V before the disable, not within "
                             rf"10% of {3.3 * level:g} V"):
        characterise.disable_edge(t, vi, vo, 1.2, 3.3, False, level, 0.4e-9,
                                  characterise.measure.Thresholds(), "nokit")


def test_held_lines_board_resistance_by_hand():
    # design review R1 and reports/convergence.md: the board holds a disabled pad through 50 ohm
    text = characterise.held_lines(_nokit_kit(), _pad(TRI), {"pad": 0})
    assert text == "V_board_pad pad_board 0 0\nR_hold_pad pad_board pad 50"


def test_three_state_bench_holds_another_input_at_0(monkeypatch, tmp_path):
    # a nokit pad: the three-state pad with one more core input, on no arc
    pad = _pad(TRI)
    pins = dict(pad.pins, nokit_in={"direction": "input", "domain": "vdd", "active": "high"})
    nokit = Pad("nokit", TRI, pad.ports + ["nokit_in"], pins, pad.arcs)
    prep = characterise.netlist.Prepared(kit="nokit", cell=TRI, ports=list(nokit.ports),
                                         leaves=[], pmos=[], adaptations=[], antenna_text="")
    decks = []
    monkeypatch.setattr(characterise.spice, "run", _stand_in_ngspice(decks))
    no_run_cache_for(monkeypatch)
    arc = next(a for a in nokit.arcs if a["timing_type"] == "three_state_disable")
    characterise.sweep(_nokit_kit(), nokit, arc, prep, Path("nokit.sp"),
                       characterise.Corner("nokit", 298.15, 0.0), NOKIT_TH,
                       [characterise.Point(0.4, 2.0)], tmp_path / "disable", STAND_IN_C_PAD_PF)
    assert "\nV_held_nokit_in nokit_in 0 0\n" in decks[0]


def test_gpiov2_oe_n_active_low():
    """Design review R13: sky130_fd_io__top_gpiov2's OE_N is active low, so the age point's
    OE_N = 0.8 is the probability of OE_N = 0, the driver enabled. Its legal patterns: enabled,
    OUT at 0 or 1 with PAD following (2); disabled, OUT and PAD each at 0 or 1 (4)."""
    import copy
    from duty_drift import duty
    from duty_drift.kit import load_pad
    pad = load_pad("sky130", "sky130_fd_io__top_gpiov2")
    probs = {"OUT": 0.3, "OE_N": 0.8, "PAD": 0.3}
    pats = duty.legal_patterns(pad, probs)
    enabled = [p for p in pats if p.values["OE_N"] == 0]
    disabled = [p for p in pats if p.values["OE_N"] == 1]
    assert (len(enabled), len(disabled)) == (2, 4)
    assert sum(p.probability for p in enabled) == pytest.approx(0.8, abs=1e-12)
    assert sum(p.probability for p in disabled) == pytest.approx(0.2, abs=1e-12)
    for p in enabled:
        assert p.values["PAD"] == p.values["OUT"] and "PAD" not in p.held
        assert p.values["IN"] == p.values["IN_H"] == p.values["PAD"]
    # OUT = 1 and PAD = 1 while disabled: 0.2 * 0.3 * 0.3
    one = [p for p in disabled if p.values["OUT"] == 1 and p.values["PAD"] == 1]
    assert one[0].probability == pytest.approx(0.018, abs=1e-12)
    # read as active high, the same 0.8 would disable the driver 80% of the time
    swapped = copy.deepcopy(pad)
    swapped.pins["OE_N"]["active"] = "high"
    pats = duty.legal_patterns(swapped, probs)
    assert sum(p.probability for p in pats if p.values["OE_N"] == 0) == pytest.approx(0.2)

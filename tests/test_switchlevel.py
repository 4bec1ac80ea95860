"""Switch-level logic of the control network (duty_drift/switchlevel.py), on small netlists
written here and on the ihp-sg13g2 pads' flattened netlists. No ngspice in this file."""
from types import SimpleNamespace

import pytest

from duty_drift import duty, netlist, switchlevel
from duty_drift.kit import load_kit, load_pad
from duty_drift.netlist import Leaf, Pmos

DEVICES = {"pch": {"kind": "pmos", "oxide": "thin", "inner": "m"},
           "nch": {"kind": "nmos", "oxide": "thin", "inner": "m"},
           "pch33": {"kind": "pmos", "oxide": "thick", "inner": "m"},
           "nch33": {"kind": "nmos", "oxide": "thick", "inner": "m"}}
KIT = SimpleNamespace(name="tiny", devices=DEVICES,
                      raw={"switch_level": {"conducting": ["res"], "open": ["diode"]}})
LOW = {"vss": 0.0, "vdd": 1.2, "iovdd": 3.3}


def _net(*leaves):
    prep = SimpleNamespace(cell="tiny", leaves=[Leaf(p, n.split(), m, "") for p, n, m in leaves])
    return switchlevel.network(KIT, prep)


def _inv(name, i, o, p="pch", n="nch", vdd="vdd"):
    return [(f"{name}.p", f"{o} {i} {vdd} {vdd}", p), (f"{name}.n", f"{o} {i} vss vss", n)]


def test_inverter_both_levels():
    net = _net(*_inv("x1", "a", "y"))
    assert switchlevel.evaluate(net, LOW | {"a": 0.0})["y"] == switchlevel.Level(1.2, "driven")
    assert switchlevel.evaluate(net, LOW | {"a": 1.2})["y"] == switchlevel.Level(0.0, "driven")


def test_nand_stack_inner_net():
    # y = NAND(a, b); n1 between the series NMOS
    net = _net(("pa", "y a vdd vdd", "pch"), ("pb", "y b vdd vdd", "pch"),
               ("na", "y a n1 vss", "nch"), ("nb", "n1 b vss vss", "nch"))
    got = switchlevel.evaluate(net, LOW | {"a": 1.2, "b": 0.0})
    assert got["y"].volts == 1.2
    assert got["n1"] == switchlevel.Level(None, "degraded")   # 1.2 V through an NMOS
    got = switchlevel.evaluate(net, LOW | {"a": 0.0, "b": 1.2})
    assert got["n1"] == switchlevel.Level(0.0, "driven")
    got = switchlevel.evaluate(net, LOW | {"a": 0.0, "b": 0.0})
    assert got["n1"] == switchlevel.Level(None, "floating")
    got = switchlevel.evaluate(net, LOW | {"a": 1.2, "b": 1.2})
    assert got["y"].volts == 0.0


def _level_up():
    # sg13g2_LevelUp's form: input inverter at 1.2 V, cross-coupled pair and output at 3.3 V
    return [*_inv("xi", "i", "i_n"),
            ("n_lvld_n", "vss i lvld_n vss", "nch33"), ("n_lvld", "lvld i_n vss vss", "nch33"),
            ("p_lvld_n", "iovdd lvld lvld_n iovdd", "pch33"),
            ("p_lvld", "lvld lvld_n iovdd iovdd", "pch33"),
            *_inv("xo", "lvld_n", "o", "pch33", "nch33", "iovdd")]


@pytest.mark.parametrize("level_in, level_out", [(0.0, 0.0), (1.2, 3.3)])
def test_level_shifter_settles_to_its_input(level_in, level_out):
    got = switchlevel.evaluate(_net(*_level_up()), LOW | {"i": level_in})
    assert got["o"] == switchlevel.Level(level_out, "driven")
    assert got["lvld_n"].volts == 3.3 - level_out


def test_core_high_turns_a_thick_pmos_on():
    # a 3.3 V PMOS whose gate sits at a 1.2 V high is on, as in the operating point
    net = _net(("p", "y a iovdd iovdd", "pch33"), ("r", "y vss", "res"))
    got = switchlevel.evaluate(net, LOW | {"a": 1.2})
    assert got["y"] == switchlevel.Level(None, "fight")


def test_fight_between_two_drivers():
    net = _net(*_inv("x1", "a", "y"), *_inv("x2", "b", "y"))
    got = switchlevel.evaluate(net, LOW | {"a": 0.0, "b": 1.2})
    assert got["y"] == switchlevel.Level(None, "fight")


def test_resistor_passes_both_levels_and_diode_joins_nothing():
    net = _net(("r", "pad padres", "res"), ("d", "vss padres", "diode"), *_inv("x", "padres", "y"))
    for v, y in ((0.0, 1.2), (3.3, 0.0)):
        got = switchlevel.evaluate(net, LOW | {"pad": v})
        assert got["padres"] == switchlevel.Level(v, "driven")
        assert got["y"].volts == y


def test_floating_and_unknown_nets():
    net = _net(("n", "y g vss vss", "nch"), ("p", "z h vdd vdd", "pch"))
    got = switchlevel.evaluate(net, LOW | {"g": 0.0})
    assert got["y"] == switchlevel.Level(None, "floating")
    assert got["z"] == switchlevel.Level(None, "unknown")      # gate h is driven by nothing
    assert got["h"] == switchlevel.Level(None, "floating")


def test_unclassed_model_is_an_error():
    with pytest.raises(switchlevel.SwitchLevelError, match="x.c is a cap"):
        _net(("x.c", "a b", "cap"))


def test_missing_switch_level_table_is_an_error():
    kit = SimpleNamespace(name="nokit", devices=DEVICES, raw={})
    with pytest.raises(switchlevel.SwitchLevelError, match="no \\[switch_level\\]"):
        switchlevel.network(kit, SimpleNamespace(cell="c", leaves=[]))


def test_unknown_switch_level_key_is_an_error():
    kit = SimpleNamespace(name="nokit", devices=DEVICES,
                          raw={"switch_level": {"conducting": [], "opened": []}})
    with pytest.raises(switchlevel.SwitchLevelError, match="unknown key"):
        switchlevel.network(kit, SimpleNamespace(cell="c", leaves=[]))


def test_pass_limit_is_a_count(monkeypatch):
    # a chain of four inverters settles in five passes (one a stage, one to see no change)
    chain = [leaf for k in range(4) for leaf in _inv(f"x{k}", f"n{k}", f"n{k + 1}")]
    net = _net(*chain)
    monkeypatch.setattr(switchlevel, "MAX_PASSES", 5)
    assert switchlevel.evaluate(net, LOW | {"n0": 0.0})["n4"].volts == 0.0
    monkeypatch.setattr(switchlevel, "MAX_PASSES", 4)
    with pytest.raises(switchlevel.SwitchLevelError, match="still changes after 4 passes"):
        switchlevel.evaluate(net, LOW | {"n0": 0.0})


# cross_check on one PMOS: gate digital at 0 V, source at 3.3 V

def _pmos(gate="g", source="s", drain="d"):
    return Pmos("xp", "pch33", 1.0, 0.45, 1.0, drain, gate, source, "iovdd", "thick")


def _levels(g=0.0, s=3.3, d=0.0):
    L = switchlevel.Level
    return {"g": L(g, "driven") if g is not None else L(None, "unknown"),
            "s": L(s, "fixed"), "d": L(d, "driven") if d is not None else L(None, "floating")}


def _check(levels, op, stressed, vth=0.7):
    check = switchlevel.Check()
    switchlevel.cross_check("tiny", [_pmos()], "a&b", levels, op, {"xp": vth},
                            {"xp": 3.3}, {"xp": stressed}, check)
    return check


def test_cross_check_agrees():
    check = _check(_levels(), {"g": 0.01, "s": 3.3, "d": 0.0}, True)
    assert check.digital == 1 and check.analog == {}


@pytest.mark.parametrize("vg, ok", [(0.329, True), (0.331, False), (-0.331, False)])
def test_cross_check_gate_bound_just_past_10pct(vg, ok):
    op = {"g": vg, "s": 3.3, "d": 0.0}
    if ok:
        _check(_levels(), op, True)
    else:
        with pytest.raises(switchlevel.SwitchLevelError, match="pattern a&b: xp.s gate g is at 0 V"):
            _check(_levels(), op, True)


@pytest.mark.parametrize("sw_gate, op_stressed", [(0.0, False), (3.3, True)])
def test_cross_check_stress_disagreement_both_senses(sw_gate, op_stressed):
    op = {"g": sw_gate, "s": 3.3, "d": 0.0}
    with pytest.raises(switchlevel.SwitchLevelError, match="tiny pattern a&b: xp is"):
        _check(_levels(g=sw_gate), op, op_stressed)


def test_cross_check_skips_analog_gate_and_lists_it():
    check = _check(_levels(g=None), {"g": 1.7, "s": 3.3, "d": 0.0}, True)
    assert check.digital == 0 and check.analog == {"xp": ["a&b: unknown"]}


def test_cross_check_inner_stack_net_compares_gate_only():
    check = _check(_levels(d=None), {"g": 0.0, "s": 3.3, "d": 2.0}, False)
    assert check.digital == 1


def test_cross_check_missing_operating_point_voltage_fails():
    with pytest.raises(switchlevel.SwitchLevelError, match="no operating-point voltage of d"):
        _check(_levels(), {"g": 0.0, "s": 3.3}, True)


# The ihp-sg13g2 pads: every PMOS gate is a digital net in every legal pattern

@pytest.mark.parametrize("cell", ["sg13g2_IOPadIn", "sg13g2_IOPadOut4mA",
                                  "sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut30mA"])
def test_ihp_pads_every_pmos_gate_digital(cell):
    kit = load_kit("ihp-sg13g2")
    pad = load_pad("ihp-sg13g2", cell)
    prep = netlist.prepare(kit, cell)
    net = switchlevel.network(kit, prep)
    for pat in duty.legal_patterns(pad, {p: 0.5 for p in pad.inputs() + pad.three_state()}):
        levels = switchlevel.evaluate(net, duty.fixed_nets(kit, pad, prep, pat))
        for p in prep.pmos:
            assert levels[p.gate].volts is not None, (p.path, pat.values, levels[p.gate])
        for pin in pad.outputs():
            if pin not in pat.held:
                rail = kit.supplies[pad.pins[pin]["domain"]]
                assert levels[pin].volts == rail * pat.values[pin]


def test_tri16_level_shifter_inputs_by_hand():
    """sg13g2_IOPadTriOut16mA's GateDecode: pgate_core = NAND(c2p, c2p_en) and
    ngate_core = NOR(c2p, !c2p_en) = !c2p & c2p_en, at every c2p and c2p_en."""
    kit = load_kit("ihp-sg13g2")
    pad = load_pad("ihp-sg13g2", "sg13g2_IOPadTriOut16mA")
    prep = netlist.prepare(kit, pad.cell)
    net = switchlevel.network(kit, prep)
    for pat in duty.legal_patterns(pad, {"c2p": 0.5, "c2p_en": 0.5, "pad": 0.5}):
        c, e = pat.values["c2p"], pat.values["c2p_en"]
        levels = switchlevel.evaluate(net, duty.fixed_nets(kit, pad, prep, pat))
        assert levels["xgatedec.pgate_core"].volts == 1.2 * (1 - (c & e))
        assert levels["xgatedec.ngate_core"].volts == 1.2 * ((1 - c) & e)


# On and off against the bulk: ON_MARGIN_V = 0.5 V, just at and just past it, and an NMOS whose
# bulk is not at 0 V (the rule is the gate against the bulk, not against ground)

@pytest.mark.parametrize("gate, on", [(0.5, False), (0.5 + 1e-9, True)])
def test_nmos_on_only_past_the_margin_above_its_bulk(gate, on):
    net = _net(("n", "y g vss vss", "nch"))
    got = switchlevel.evaluate(net, {"vss": 0.0, "g": gate})["y"]
    assert got == (switchlevel.Level(0.0, "driven") if on else switchlevel.Level(None, "floating"))


@pytest.mark.parametrize("gate, on", [(1.0, False), (1.0 - 1e-9, True)])
def test_pmos_on_only_past_the_margin_below_its_bulk(gate, on):
    net = _net(("p", "y g vb vb", "pch"))
    got = switchlevel.evaluate(net, {"vb": 1.5, "g": gate})["y"]
    assert got == (switchlevel.Level(1.5, "driven") if on else switchlevel.Level(None, "floating"))


@pytest.mark.parametrize("gate, on", [(1.2, False), (3.3, True)])
def test_nmos_with_its_bulk_at_a_high_level(gate, on):
    # bulk at 1.2 V: a gate at 1.2 V is 0 V above it (off), at 3.3 V 2.1 V above it (on)
    net = _net(("n", "y g vss bb", "nch"))
    got = switchlevel.evaluate(net, {"vss": 0.0, "bb": 1.2, "g": gate})["y"]
    assert got == (switchlevel.Level(0.0, "driven") if on else switchlevel.Level(None, "floating"))


def test_cross_check_gate_with_no_level_is_an_error():
    levels = _levels()
    del levels["g"]
    with pytest.raises(switchlevel.SwitchLevelError,
                       match=r"^tiny: xp's gate net g has no switch-level level$"):
        _check(levels, {"g": 0.0, "s": 3.3, "d": 0.0}, True)

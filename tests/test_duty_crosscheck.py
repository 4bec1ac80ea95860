"""duty.run's switch-level cross-check on printed operating points (architecture section 6,
design review R3). No ngspice: spice.run is a stand-in that returns a log written here from the
switch-level levels of sg13g2_IOPadTriOut16mA's own netlist, so that the log agrees with them
except where a test moves one value."""
from pathlib import Path

import pytest

from duty_drift import duty, kit as kitmod, netlist, spice, switchlevel

CELL = "sg13g2_IOPadTriOut16mA"
PROBS = {"c2p": 0.3, "c2p_en": 0.8, "pad": 0.3}
VTH = 0.5            # |Vth0| printed for every PMOS
ANALOG_V = 0.6       # printed for a net with no switch-level level (a stack's inner net)


@pytest.fixture(scope="module")
def cell():
    kit = kitmod.load_kit("ihp-sg13g2")
    pad = kitmod.load_pad("ihp-sg13g2", CELL)
    prep = netlist.prepare(kit, CELL)
    return kit, pad, prep


def _log(kit, pad, prep, moved=()):
    """The deck's printed values per legal pattern; moved: (pattern index, vector, volts) each."""
    net = switchlevel.network(kit, prep)
    inner = {name: spec["inner"] for name, spec in kit.devices.items()}
    lines = []
    for k, pat in enumerate(duty.legal_patterns(pad, PROBS)):
        levels = switchlevel.evaluate(net, duty.fixed_nets(kit, pad, prep, pat))
        values = {}
        for pin in pad.pins:
            if pin not in pad.inputs():
                values[f"v({pin})"] = kit.supplies[pad.pins[pin]["domain"]] * pat.values[pin]
        for p in prep.pmos:
            for node in (p.drain, p.gate, p.source):
                v = levels[node].volts
                values[f"v({duty.top_node(prep, node)})"] = ANALOG_V if v is None else v
            values[duty.vth_vector(p.path, inner[p.model])] = -VTH
        for at, vector, volts in moved:
            if at == k:
                assert vector in values, vector
                values[vector] = volts
        lines.append(f"PATTERN {k}")
        lines += [f"{name} = {v:.6e}" for name, v in values.items()]
    return "\n".join(lines + ["DONE"]) + "\n"


def _run(monkeypatch, tmp_path, cell, log):
    kit, pad, prep = cell

    def run(kit_, folder, deck_text, deck_name="deck.sp", op_stepping=False, cache=False):
        return spice.RunResult(folder, log, 0.0, 0.0)

    monkeypatch.setattr(duty.spice, "run", run)
    return duty.run(kit, pad, prep, Path("fresh.sp"), PROBS, 400.0, tmp_path / "op")


def test_agreeing_log_compares_every_pmos_in_every_pattern(cell, monkeypatch, tmp_path):
    kit, pad, prep = cell
    done = _run(monkeypatch, tmp_path, cell, _log(kit, pad, prep))
    assert done.check.digital == len(prep.pmos) * 6 == 174
    assert done.check.analog == {}
    ps = {d.path: d.ps for d in done.duties}
    assert ps["xgatedec.xpgate_levelup.xp_lvld_n_inv"] == pytest.approx(0.76)
    assert ps["xgatedec.xngate_levelup.xp_lvld_n_inv"] == pytest.approx(0.56)


# Pattern 2 is !c2p&c2p_en&!pad: the driver enabled, pgate at 3.3 V (the pull-up off)
@pytest.mark.parametrize("volts, refused", [(3.3 - 0.32, False), (3.3 - 0.34, True)])
def test_a_gate_off_by_more_than_10pct_names_device_and_pattern(cell, monkeypatch, tmp_path,
                                                                volts, refused):
    kit, pad, prep = cell
    log = _log(kit, pad, prep, moved=[(2, "v(xdut.pgate)", volts)])
    if not refused:
        _run(monkeypatch, tmp_path, cell, log)
        return
    with pytest.raises(switchlevel.SwitchLevelError,
                       match=r"sg13g2_IOPadTriOut16mA pattern !c2p&c2p_en&!pad: xpclamp\.\S+'s "
                             r"gate pgate is at 3\.3 V by switch-level logic"):
        _run(monkeypatch, tmp_path, cell, log)


def test_a_stress_decision_that_disagrees_names_device_and_pattern(cell, monkeypatch, tmp_path):
    """Pattern 0 is !c2p&!c2p_en&!pad: xgatedec.xen_inv.xpmos (gate c2p_en, source vdd) is on.
    c2p_en printed at 0.1 V (inside the gate bound, 0.12 V) and that PMOS's |Vth0| at 1.15 V:
    by switch-level logic |Vgs| = 1.2 V > 1.15 V, stressed; in the operating point 1.1 V, not."""
    kit, pad, prep = cell
    vth = duty.vth_vector("xgatedec.xen_inv.xpmos", "nsg13_lv_pmos")
    log = _log(kit, pad, prep, moved=[(0, "v(c2p_en)", 0.1), (0, vth, -1.15)])
    with pytest.raises(switchlevel.SwitchLevelError,
                       match=r"pattern !c2p&!c2p_en&!pad: xgatedec\.xen_inv\.xpmos is stressed by "
                             r"switch-level logic .* and not stressed in the operating point"):
        _run(monkeypatch, tmp_path, cell, log)
    # the same log with |Vth0| at 1.05 V: both say stressed
    log = _log(kit, pad, prep, moved=[(0, "v(c2p_en)", 0.1), (0, vth, -1.05)])
    _run(monkeypatch, tmp_path, cell, log)

"""Pin capacitance as charge over swing (characterise.pin_capacitance, architecture section 2 and
section 11 "pin cap against C = Q/V").

The method is called as it stands on a kit-free fixture: a cell `capcell` whose one input pin
carries a plain 1 pF capacitor to vss (tests/cases/pincap/capcell.sp), with a Kit named nokit
(no model files, no OSDI, the ihp-sg13g2 simulator options) and a Prepared that holds only the
ports. So decks/pin_cap.sp (ideal pulse source on the pin, wrdata v(pin) i(vpin)), ngspice's
sign of i(vpin) and pin_capacitance's integration windows are all exercised. Hand value:
Q = C * V = 1 pF * 1.2 V = 1.2 pC on each edge, so C = Q / V = 1.000 pF, rise and fall.
"""

import re
from pathlib import Path

import numpy as np
import pytest

from duty_drift import characterise, header, kit as kitmod, measure, netlist
from duty_drift.agepoint import load_agepoint
from duty_drift.kit import Kit, Pad
from tests.casefile import case_path

pytestmark = pytest.mark.ngspice

KIT = "ihp-sg13g2"
CELL = "sg13g2_IOPadOut4mA"
C_FIXTURE_PF = 1.0
VDD = 1.2


@pytest.fixture(scope="module")
def kit():
    return kitmod.load_kit(KIT)


@pytest.fixture(scope="module")
def kit_header(kit):
    return header.read_header(kit.liberty_ref, [CELL])


@pytest.fixture(scope="module")
def th(kit_header):
    return characterise.thresholds(kit_header)


@pytest.fixture(scope="module")
def first_slew_ns(kit_header):
    """The slew characterise() gives pin_capacitance: the arc's first index_1 point."""
    i1, _ = characterise.arc_grid(kit_header, CELL, "c2p", "pad")
    return i1[0]


@pytest.fixture(scope="module")
def cap_fixture(kit):
    nl = case_path("pincap/capcell.sp")
    # the case's capacitor is the one the hand values are for
    caps = re.findall(r"^c_pin pin vss (\S+)p$", nl.read_text(encoding="utf-8"), re.M)
    assert [float(c) for c in caps] == [C_FIXTURE_PF], f"{nl}: c_pin is not {C_FIXTURE_PF} pF"
    nokit = Kit(name="nokit", raw={}, cell_spice="", liberty_ref="", diode_models="",
                model_dir="", models=[], osdi=[], process="tt",
                supplies={"vdd": VDD, "vss": 0.0}, substrate="", devices={},
                spice_options=kit.spice_options)
    ports = ["vss", "vdd", "pin"]
    pad = Pad("nokit", "capcell", ports,
              {"pin": {"direction": "input", "domain": "vdd", "active": "high"}}, [])
    prep = netlist.Prepared("nokit", "capcell", ports, [], [], [], "")
    return nokit, pad, prep, nl


def run_fixture(cap_fixture, th, slew_ns, build: Path):
    nokit, pad, prep, nl = cap_fixture
    corner = load_agepoint().corner("ref")
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(characterise, "BUILD", build)
        caps = characterise.pin_capacitance(nokit, pad, "pin", prep, nl, corner, th, slew_ns)
        wave = characterise.run_folder("nokit", "capcell", "ref", "pin_cap-pin") / "cap.txt"
    assert wave.is_relative_to(build)
    return caps, wave


@pytest.fixture(scope="module")
def fixture_run(cap_fixture, th, first_slew_ns, tmp_path_factory):
    return run_fixture(cap_fixture, th, first_slew_ns, tmp_path_factory.mktemp("build"))


# Was an expected miss at +0.14% (1.001436 pF) while pin_capacitance integrated with
# trapezoids; measure.charge_conserved, the backward-rectangle sum, mends it.
def test_fixture_rise_capacitance_is_1pf(fixture_run, first_slew_ns):
    caps, _ = fixture_run
    print(f"\ncapcell 1 pF, slew {first_slew_ns} ns: pin_capacitance {caps}")
    assert caps["rise_capacitance_pf"] == pytest.approx(C_FIXTURE_PF, rel=1e-3, abs=0)


def test_fixture_fall_capacitance_is_1pf(fixture_run):
    caps, _ = fixture_run
    assert caps["fall_capacitance_pf"] == pytest.approx(C_FIXTURE_PF, rel=1e-3, abs=0)


def test_fixture_wave_sign_and_windows(fixture_run, th, first_slew_ns):
    """ngspice's i(vpin) is negative while the source charges the pin (current leaves its +
    terminal) and positive while it discharges; each window of pin_capacitance holds one edge."""
    _, wave = fixture_run
    t, v, i = measure.read_wrdata(wave, 3)
    ramp = measure.ramp_time(first_slew_ns, th) * 1e-9
    td, width = 0.5e-9, 10e-9
    on_rise = (t > td + 0.2 * ramp) & (t < td + 0.8 * ramp)
    on_fall = (t > td + ramp + width + 0.2 * ramp) & (t < td + 2 * ramp + width - 0.2 * ramp)
    assert on_rise.any() and on_fall.any()
    # hand value: C * V / ramp = 1e-12 * 1.2 / 25e-12 s = 48 mA on the kit's first slew point
    assert np.all(i[on_rise] < 0) and np.all(i[on_fall] > 0)
    assert np.allclose(-i[on_rise], C_FIXTURE_PF * 1e-12 * VDD / ramp, rtol=1e-6)
    assert v[-1] == pytest.approx(0.0, abs=1e-9) and v.max() == pytest.approx(VDD, abs=1e-9)


def _backward_sum(t, i, start, stop):
    """sum of i_n * (t_n - t_{n-1}) over the samples in (start, stop]: the integral that ngspice's
    backward-difference currents (Euler, Gear) conserve."""
    idx = np.nonzero((t > start) & (t <= stop))[0]
    return float(np.sum(i[idx] * (t[idx] - t[idx - 1])))


def test_fixture_wave_holds_the_hand_charge(fixture_run, th, first_slew_ns):
    """The waveform ngspice wrote carries exactly 1.2 pC per edge when summed as its integration
    method defines the current (backward rectangles): the data is right; see the rise miss."""
    _, wave = fixture_run
    t, _, i = measure.read_wrdata(wave, 3)
    ramp = measure.ramp_time(first_slew_ns, th) * 1e-9
    td, width = 0.5e-9, 10e-9
    q_rise = -_backward_sum(t, i, td, td + ramp + width)
    q_fall = _backward_sum(t, i, td + ramp + width, t[-1])
    for q in (q_rise, q_fall):
        assert q / VDD / 1e-12 == pytest.approx(C_FIXTURE_PF, rel=1e-6, abs=0)


@pytest.mark.parametrize("slew_ns", [0.2])
def test_fixture_slower_slew_within_0p1pct(cap_fixture, th, slew_ns, tmp_path):
    """At a ten times slower ramp the trapezoid error at the ramp's end weighs less: both edges
    within 0.1% (measured 1.000625 / 0.999881 pF)."""
    caps, _ = run_fixture(cap_fixture, th, slew_ns, tmp_path)
    print(f"\ncapcell 1 pF, slew {slew_ns} ns: pin_capacitance {caps}")
    for name in ("rise_capacitance_pf", "fall_capacitance_pf"):
        assert caps[name] == pytest.approx(C_FIXTURE_PF, rel=1e-3, abs=0)


def test_out4ma_c2p_capacitance_in_range(kit, th, kit_header, tmp_path):
    """sg13g2_IOPadOut4mA c2p at the ref corner (fresh, 25 C): between 0.01 and 0.2 pF, so a
    factor 2 either way from a few tens of fF, or a sign error, shows (sanity range only: the kit's
    Liberty names 0.039 pF for c2p)."""
    pad = kitmod.load_pad(KIT, CELL)
    prep = netlist.prepare(kit, CELL)
    nl = tmp_path / f"{CELL}.sp"
    nl.write_text(netlist.render(prep, {}, [f"{CELL} fresh, test netlist"]))
    i1, _ = characterise.arc_grid(kit_header, CELL, "c2p", "pad")
    corner = load_agepoint().corner("ref")
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(characterise, "BUILD", tmp_path / "build")
        caps = characterise.pin_capacitance(kit, pad, "c2p", prep, nl, corner, th, i1[0])
    print(f"\n{CELL} c2p ref corner slew {i1[0]} ns: {caps}")
    for name in ("rise_capacitance_pf", "fall_capacitance_pf"):
        assert 0.01 < caps[name] < 0.2

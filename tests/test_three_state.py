"""Three-state arcs and the pad's capacitance with the driver off, at corner ref (25 C, fresh),
each from the product path against a second simulation written apart from the product's decks.

- three_state_enable of sg13g2_IOPadTriOut16mA (characterise.sweep, decks/three_state.sp: the
  pad held at the other rail by a 1 kohm B-source pull released before c2p_en rises, Python
  crossings) against tests/cases/three_state/enable_tri16.sp (two instances on one PWL edge,
  the pad started at the other rail by .ic, no pull, ngspice meas).
- three_state_disable of the same cell, the driver's release (decks/three_state.sp: B-source
  pull, the pad pin's current through vsense less C_pad dv/dt by central differences,
  measure.release; and the voltage criterion, disable_edge) against
  tests/cases/three_state/disable_tri16.sp (plain 1 kohm resistors, C_pad dv/dt from a copy of
  the pad's capacitance driven by a unity-gain copy of the pad's voltage, ngspice meas). signoff
  does not simulate three_state_disable arcs: this is the check that stands in for it. On the
  same cell: the release moves by less than 2% from 1 pF to 10 pF, while the voltage criterion
  moves by more than 0.5 ns.
- the pad's capacitance with the driver off, sg13g2_IOPadTriOut16mA and sg13g2_IOPadInOut30mA
  (characterise.pin_capacitance, decks/pin_cap.sp: charge of an ideal ramp over the swing)
  against the small-signal capacitance C(V) = Im(Y) / (2 pi f) at 34 DC biases, integrated over
  the swing (tests/cases/three_state/pad_cap_ac_tri16.sp, pad_cap_ac_inout30.sp).

Grid point of the arcs: slew 0.17 ns (index_1), load 3 pF (index_2) of the kit's tables.
Netlists (characterise.write_netlist at ref) and run folders go to pytest's tmp_path
(characterise.BUILD is patched).
"""

import re
import string
from pathlib import Path

import numpy as np
import pytest

from duty_drift import characterise, kit as kitmod, measure, spice
from duty_drift.measure import MeasureError
from tests.benches import Bench, make_benches
from tests.casefile import case_text

pytestmark = pytest.mark.ngspice

KIT = "ihp-sg13g2"
TRI16 = "sg13g2_IOPadTriOut16mA"
INOUT30 = "sg13g2_IOPadInOut30mA"
POINT = (0.17, 3.0)                      # slew ns, load pF
ENABLE_DECK = "three_state/enable_tri16.sp"
DISABLE_DECK = "three_state/disable_tri16.sp"
CAP_DECKS = {TRI16: "three_state/pad_cap_ac_tri16.sp", INOUT30: "three_state/pad_cap_ac_inout30.sp"}
VDD, IOVDD = 1.2, 3.3
BIAS_STEP_V = 0.1
DELAY_PCT, DELAY_PS = 1.0, 2.0           # delays: within 1% or 2 ps, the larger
TRANSITION_PCT = 2.0
CAP_PCT = 2.0
G_OFF_S = 1e-7                           # the pad's conductance with the driver off is below this
NS, PS = 1e-9, 1e-12


# Checks of this module, and their short tests (no ngspice).

def within(ours: float, ref: float, pct: float, floor: float = 0.0) -> bool:
    """|ours - ref| is within pct % of |ref| or within floor, the larger."""
    return abs(ours - ref) <= max(pct / 100 * abs(ref), floor)


def meas_values(log: str, names: list[str]) -> dict[str, float]:
    """The values ngspice printed (`print name`) for the named measurements; each must be there."""
    got = spice.printed_values(log)
    missing = [n for n in names if n not in got]
    assert not missing, f"ngspice printed no value for {missing}"
    return {n: got[n] for n in names}


def pad_cap_curve(log: str, swing: float, step: float) -> tuple[np.ndarray, ...]:
    """Bias (V), C (pF) and Re(Y) (S) from the PADCAP lines of a pad_cap_ac deck. The biases must
    run 0, step, ..., swing, one line each."""
    rows = [line.split()[1:] for line in log.splitlines() if line.startswith("PADCAP")]
    assert rows and all(len(r) == 3 for r in rows), f"PADCAP lines missing or garbled: {rows[:3]}"
    try:
        data = np.array(rows, dtype=float)
    except ValueError as err:
        raise AssertionError(f"PADCAP line garbled: {err}") from None
    n = round(swing / step) + 1
    want = np.arange(n) * step
    assert data.shape[0] == n and np.allclose(data[:, 0], want, rtol=0, atol=1e-6), \
        f"PADCAP biases are not 0, {step:g}, ..., {swing:g} V: {data[:, 0]}"
    return data[:, 0], data[:, 1], data[:, 2]


def charge_over_swing_pf(bias: np.ndarray, c_pf: np.ndarray, swing: float) -> float:
    """Integral of C(V) dV from 0 to the swing (trapezoids) over the swing: the charge the pad
    takes on a full edge over its swing, in pF."""
    assert bias[0] == 0.0 and abs(bias[-1] - swing) < 1e-6, (bias[0], bias[-1])
    assert np.all(np.diff(bias) > 0), "biases do not rise"
    return float(np.trapezoid(c_pf, bias)) / swing


def test_within_just_past_each_limit():
    # 1% of 1.000 ns is 10 ps
    assert within(1.0099, 1.0, 1.0, 0.002)
    assert not within(1.0101, 1.0, 1.0, 0.002)
    assert not within(0.9899, 1.0, 1.0, 0.002)
    # 2 ps floor above 1% of 0.1 ns (1 ps)
    assert within(0.1019, 0.1, 1.0, 0.002)
    assert not within(0.1021, 0.1, 1.0, 0.002)
    # relative to the reference: 1.0101 against 1.0 is out, 1.0 against 1.0101 (0.9999%) in
    assert within(1.0, 1.0101, 1.0) and not within(1.0101, 1.0, 1.0)


def test_meas_values_needs_every_name():
    log = "cell_rise = 1.692534e-09\ncell_fall = 1.321184e-09\n"
    assert meas_values(log, ["cell_rise", "cell_fall"]) == {"cell_rise": 1.692534e-09,
                                                           "cell_fall": 1.321184e-09}
    with pytest.raises(AssertionError, match="cell_fall"):
        meas_values("cell_rise = 1.692534e-09\n", ["cell_rise", "cell_fall"])
    # meas's own line (with targ/trig) is no printed value; nor is a garbled one
    with pytest.raises(AssertionError):
        meas_values("cell_rise           =  1.692534e-09 targ=  1.998784e-09 trig=  3.0625e-10\n"
                    "cell_fall = 1.3x\n", ["cell_rise", "cell_fall"])


def _padcap_log(biases, caps):
    return "".join(f"PADCAP {b:g} {c:g} 1e-09\n" for b, c in zip(biases, caps))


def test_pad_cap_curve_reads_and_refuses():
    biases = [0.1 * k for k in range(34)]
    bias, c, g = pad_cap_curve(_padcap_log(biases, [0.2] * 34), 3.3, 0.1)
    assert bias.size == 34 and np.all(c == 0.2) and np.all(g == 1e-9)
    with pytest.raises(AssertionError, match="missing"):
        pad_cap_curve("DONE\n", 3.3, 0.1)
    with pytest.raises(AssertionError):                    # one bias short of 3.3 V
        pad_cap_curve(_padcap_log(biases[:-1], [0.2] * 33), 3.3, 0.1)
    with pytest.raises(AssertionError):                    # garbled number
        pad_cap_curve(_padcap_log(biases, [0.2] * 34).replace("PADCAP 1.5 0.2", "PADCAP 1.5 0.2x"),
                      3.3, 0.1)
    with pytest.raises(AssertionError):                    # a field missing
        pad_cap_curve(_padcap_log(biases, [0.2] * 34) + "PADCAP 3.4 0.2\n", 3.3, 0.1)


def test_charge_over_swing_hand_values():
    bias = np.arange(34) * 0.1
    # constant 0.2 pF: Q / V = 0.2 pF; C = 0.1 + 0.1 * V / 3.3 pF: the mean, 0.15 pF
    assert charge_over_swing_pf(bias, np.full(34, 0.2), 3.3) == pytest.approx(0.2, rel=1e-12)
    assert charge_over_swing_pf(bias, 0.1 + 0.1 * bias / 3.3, 3.3) == pytest.approx(0.15, rel=1e-12)
    with pytest.raises(AssertionError):                    # stops at 3.2 V
        charge_over_swing_pf(bias[:-1], np.full(33, 0.2), 3.3)
    with pytest.raises(AssertionError):                    # two biases swapped
        swapped = bias.copy()
        swapped[[5, 6]] = swapped[[6, 5]]
        charge_over_swing_pf(swapped, np.full(34, 0.2), 3.3)


# Benches: netlists at ref as the characterisation writes them.

@pytest.fixture(scope="module")
def kit():
    return kitmod.load_kit(KIT)


@pytest.fixture(scope="module")
def benches(kit, tmp_path_factory):
    assert kit.supplies["vdd"] == VDD and kit.supplies["iovdd"] == IOVDD
    out = make_benches(kit, (TRI16, INOUT30), tmp_path_factory.mktemp("three_state"))
    assert all(b.corner.temp_k == 298.15 and b.corner.lifetime_s == 0.0 for b in out.values())
    return out


def arc_of(pad, timing_type):
    (arc,) = [a for a in pad.arcs if a["related_pin"] == "c2p_en" and a["pin"] == "pad"
              and a["timing_type"] == timing_type]
    return arc


def run_case(kit, rel: str, bench: Bench, folder: Path, **extra) -> str:
    """A second-simulation deck of tests/cases/, its paths and temperature substituted, run by
    ngspice in its own folder (one thread); its printed output."""
    text = string.Template(case_text(rel)).substitute(
        models=spice.model_lines(kit), netlist=str(bench.netlist),
        temp_c=f"{bench.corner.temp_k - 273.15:.4f}", options=kit.spice_options, **extra)
    return spice.run(kit, folder, text, Path(rel).name).log


def ours_at_points(kit, bench: Bench, timing_type: str, folder: Path, points,
                   c_pad_pf=None) -> dict:
    vals = characterise.sweep(kit, bench.pad, arc_of(bench.pad, timing_type), bench.prep,
                              bench.netlist, bench.corner, bench.th,
                              [characterise.Point(*p) for p in points], folder, c_pad_pf)
    vals.pop("_cost")
    return vals


def ours_at_point(kit, bench: Bench, timing_type: str, folder: Path, c_pad_pf=None
                  ) -> dict[str, float]:
    return ours_at_points(kit, bench, timing_type, folder, [POINT], c_pad_pf)[POINT]


def test_second_decks_are_at_the_grid_point(benches):
    """The decks of tests/cases/three_state/ ramp c2p_en over slew / 0.8 (10-90% thresholds,
    slew_derate 1) and load the pad with the point's capacitance, on the kit's supplies."""
    th = benches[TRI16].th
    ramp = measure.ramp_time(POINT[0], th)
    assert ramp == pytest.approx(0.2125, abs=1e-12)
    for rel, (v0, v1) in ((ENABLE_DECK, (0.0, VDD)), (DISABLE_DECK, (VDD, 0.0))):
        text = case_text(rel)
        (pwl,) = re.findall(r"^vc2p_en c2p_en 0 pwl\(([^)]*)\)$", text, re.M)
        t = [float(x.rstrip("n")) for x in pwl.split()[0::2]]
        v = [float(x) for x in pwl.split()[1::2]]
        assert v == [v0, v0, v1] and t[0] == 0.0
        assert t[2] - t[1] == pytest.approx(ramp, abs=1e-12), rel
        loads = re.findall(r"^cload_\w+ pad_\w+ 0 (\S+)p$", text, re.M)
        assert [float(c) for c in loads] == [POINT[1]] * 2, rel
        assert f"viovdd iovdd 0 {IOVDD:g}" in text and f"vvdd vdd 0 {VDD:g}" in text


# 1. three_state_enable

@pytest.fixture(scope="module")
def enable_ours(kit, benches):
    return ours_at_point(kit, benches[TRI16], "three_state_enable", benches[TRI16].base / "enable")


@pytest.fixture(scope="module")
def enable_second(kit, benches):
    log = run_case(kit, ENABLE_DECK, benches[TRI16], benches[TRI16].base / "enable_second")
    got = meas_values(log, ["pad_r_start", "pad_f_start", "cell_rise", "rise_transition",
                            "cell_fall", "fall_transition"])
    return {k: (v / NS if k.startswith(("cell", "rise", "fall")) else v) for k, v in got.items()}


def _print_pair(what, ours, second, names):
    print(f"\n{TRI16} {what} ref, slew {POINT[0]} ns load {POINT[1]} pF (ours / second):\n  "
          + "\n  ".join(f"{n} {ours[n] * 1e3:.3f} / {second[n] * 1e3:.3f} ps "
                        f"({(ours[n] - second[n]) * 1e3:+.3f} ps)" for n in names))


def test_enable_second_deck_starts_at_the_other_rail(enable_second):
    assert abs(enable_second["pad_r_start"] - 0.0) < 0.01 * IOVDD
    assert abs(enable_second["pad_f_start"] - IOVDD) < 0.01 * IOVDD


@pytest.mark.parametrize("name", ["cell_rise", "cell_fall"])
def test_enable_delay_matches_second_simulation(enable_ours, enable_second, name):
    """Within 1% or 2 ps (measured: cell_rise 1692.515 / 1692.534 ps, cell_fall
    1321.148 / 1321.184 ps)."""
    _print_pair("c2p_en->pad three_state_enable", enable_ours, enable_second,
                ["cell_rise", "rise_transition", "cell_fall", "fall_transition"])
    assert within(enable_ours[name], enable_second[name], DELAY_PCT, DELAY_PS * PS / NS)


@pytest.mark.parametrize("name", ["rise_transition", "fall_transition"])
def test_enable_transition_matches_second_simulation(enable_ours, enable_second, name):
    """Within 2% (measured: rise 895.207 / 895.163 ps, fall 746.131 / 746.092 ps)."""
    assert within(enable_ours[name], enable_second[name], TRANSITION_PCT)


def test_enable_rise_and_fall_differ_beyond_the_tolerance(enable_second):
    """cell_rise (c2p = 1) and cell_fall (c2p = 0) differ by about 28%, the transitions by about
    20%, each more than 5 times its tolerance, so a swap of the data level cannot pass the
    comparisons above. Checked on a throwaway copy of the tree: with the edges' names swapped in
    characterise.sweep_three_state (cell_rise taken from the c2p = 0 edge) the four enable
    comparisons fail; with the data level alone swapped it raises MeasureError (no pad edge)."""
    s = enable_second
    for a, b, pct, floor in (("cell_rise", "cell_fall", DELAY_PCT, DELAY_PS * PS / NS),
                             ("rise_transition", "fall_transition", TRANSITION_PCT, 0.0)):
        assert not within(s[a], s[b], pct, floor) and not within(s[b], s[a], pct, floor)
        assert abs(s[a] - s[b]) > 5 * max(pct / 100 * s[b], floor), (a, b)


# 2. three_state_disable

# The pad's own capacitance that both measurements subtract: sg13g2_IOPadTriOut16mA's pad at ref
# with the driver off, the mean of rise 0.15873 and fall 0.158448 pF (pin_capacitance, run
# r20261219T2240Z-25afab). The same value on both sides: the comparison is of the measurement.
C_PAD_PF = 0.1586
RELEASE_PCT = 2.0             # the release moves by less than this from 1 pF to 10 pF
VOLTAGE_MOVES_NS = 0.5        # while the voltage criterion moves by more than this
LOADS_PF = (1.0, 10.0)        # the least and the largest index_2 of the kit's disable tables
LOAD_SLEW_NS = 0.17           # an index_1 point


@pytest.fixture(scope="module")
def disable_ours(kit, benches):
    return ours_at_point(kit, benches[TRI16], "three_state_disable",
                         benches[TRI16].base / "disable", C_PAD_PF)


@pytest.fixture(scope="module")
def disable_second(kit, benches):
    log = run_case(kit, DISABLE_DECK, benches[TRI16], benches[TRI16].base / "disable_second",
                   cpad=f"{C_PAD_PF:g}")
    got = meas_values(log, ["i0_0", "i0_1", "pad_0_start", "pad_1_start", "cell_rise",
                            "cell_fall", "rise_transition", "fall_transition",
                            "voltage_cell_rise", "voltage_cell_fall"])
    return {k: (v / NS if k.startswith(("cell", "rise", "fall", "voltage")) else v)
            for k, v in got.items()}


@pytest.mark.parametrize("name", ["cell_rise", "cell_fall", "voltage_cell_rise",
                                  "voltage_cell_fall"])
def test_disable_delay_matches_second_simulation(disable_ours, disable_second, name):
    """cell_rise (0 -> Z, pulled up) and cell_fall (1 -> Z, pulled down), the driver's release,
    and the voltage criterion's delays, within 1% or 2 ps (measured: cell_rise 1106.791 /
    1106.785 ps, cell_fall 1644.052 / 1643.998 ps; voltage 1352.148 / 1352.164 ps and
    1716.544 / 1716.499 ps)."""
    _print_pair("c2p_en->pad three_state_disable", disable_ours, disable_second,
                ["cell_rise", "rise_transition", "cell_fall", "fall_transition",
                 "voltage_cell_rise", "voltage_cell_fall"])
    assert within(disable_ours[name], disable_second[name], DELAY_PCT, DELAY_PS * PS / NS)


@pytest.mark.parametrize("name", ["rise_transition", "fall_transition"])
def test_disable_transition_matches_second_simulation(disable_ours, disable_second, name):
    """The driver's current from 90% to 10% of its value before the edge, within 2% (measured:
    rise 259.771 / 259.746 ps, fall 707.424 / 707.443 ps)."""
    assert within(disable_ours[name], disable_second[name], TRANSITION_PCT)


def test_disable_driven_levels_match_second_simulation(benches, disable_second, disable_ours):
    """Before the edge the driver holds the pad against the 1 kohm pull: the product's pad and
    the pin's current at the edge start (p0l.txt c2p = 0, p0h.txt c2p = 1 of sweep_three_state)
    and the second deck's driver current and pad within 2 mV and 1% (measured 0.1726 V and
    3.0870 V in both; -3.127 and 3.087 mA): the same pull strength, and the sense of the
    current (out of the pad pin at level 1) the same."""
    folder = benches[TRI16].base / "disable"
    td = characterise.DISABLE_TD_NS * NS
    for wave, key, i0 in (("p0l.txt", "pad_0_start", "i0_0"), ("p0h.txt", "pad_1_start", "i0_1")):
        t, _, vo, i_in = measure.read_wrdata(folder / wave, 4)
        assert abs(float(np.interp(td, t, vo)) - disable_second[key]) < 2e-3, wave
        # i(vsense) flows into the pad pin; before the edge the pad does not move
        assert within(-float(np.interp(td, t, i_in)), disable_second[i0], 1.0), wave
    assert disable_second["i0_0"] < -1e-3 and disable_second["i0_1"] > 1e-3


def test_disable_swapped_pull_and_level_give_the_other_edge(disable_ours, disable_second):
    """Pull and data level swapped together turn cell_rise into cell_fall: they differ by about
    49%, more than 5 times the tolerance, in both simulations."""
    for vals in (disable_ours, disable_second):
        r, f = vals["cell_rise"], vals["cell_fall"]
        assert not within(r, f, DELAY_PCT, DELAY_PS * PS / NS)
        assert not within(f, r, DELAY_PCT, DELAY_PS * PS / NS)
        assert abs(r - f) > 5 * max(DELAY_PCT / 100 * f, DELAY_PS * PS / NS)


@pytest.mark.parametrize("wave, wrong_level", [("p0l.txt", 1), ("p0h.txt", 0)])
def test_disable_from_the_wrong_level_is_refused(benches, disable_ours, wave, wrong_level):
    """Either swapped alone, the pad is not at the driven level that the measurement assumes
    (it sits at 0.17 V or 3.09 V): disable_edge refuses the waveform, and the release refuses
    a driver current that flows the way the other level needs (a pull on the wrong side)."""
    b = benches[TRI16]
    t, vi, vo, i_in = measure.read_wrdata(b.base / "disable" / wave, 4)
    with pytest.raises(MeasureError, match="before the disable"):
        characterise.disable_edge(t, vi, vo, VDD, IOVDD, False, wrong_level,
                                  characterise.DISABLE_TD_NS * NS, b.th, wave)
    with pytest.raises(MeasureError, match="against the pull"):
        measure.release(t, vi, vo, -i_in, C_PAD_PF * 1e-12, POINT[1] * 1e-12, VDD, False,
                        wrong_level, 0.5 * IOVDD / characterise.PULL_OHM,
                        characterise.DISABLE_TD_NS * NS, characterise.RELEASE_SHARE, b.th, wave)


@pytest.fixture(scope="module")
def disable_loads(kit, benches):
    return ours_at_points(kit, benches[TRI16], "three_state_disable",
                          benches[TRI16].base / "disable_loads",
                          [(LOAD_SLEW_NS, c) for c in LOADS_PF], C_PAD_PF)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_release_moves_little_with_load_where_the_voltage_criterion_moves(disable_loads, edge):
    """From 1 pF to 10 pF the driver's release moves by less than 2% (the driver lets go
    whatever the load), while the pad's voltage through the 1 kohm pull, 10% off its level,
    comes later by more than 0.5 ns (R C ln(1 / 0.9) with 9 pF more: 0.95 ns)."""
    lo, hi = (disable_loads[(LOAD_SLEW_NS, c)] for c in LOADS_PF)
    print(f"\n{TRI16} disable {edge} at slew {LOAD_SLEW_NS} ns, 1 / 10 pF: release "
          f"{lo['cell_' + edge]:.5f} / {hi['cell_' + edge]:.5f} ns, voltage "
          f"{lo['voltage_cell_' + edge]:.5f} / {hi['voltage_cell_' + edge]:.5f} ns")
    release_moves = abs(hi[f"cell_{edge}"] - lo[f"cell_{edge}"]) / lo[f"cell_{edge}"]
    assert release_moves < RELEASE_PCT / 100
    assert hi[f"voltage_cell_{edge}"] - lo[f"voltage_cell_{edge}"] > VOLTAGE_MOVES_NS


# 3. pad capacitance with the driver off

@pytest.fixture(scope="module")
def pad_caps(kit, benches):
    """Per cell, run on first use: the product's pad capacitance (at the slew that
    characterise() gives it) and the second simulation's C(V) curve and charge over swing."""
    done = {}

    def run(cell):
        if cell in done:
            return done[cell]
        b = benches[cell]
        slew = characterise.arc_grid(b.kit_header, cell,
                                     *characterise._any_arc_at(b.pad, "pad"))[0][0]
        with pytest.MonkeyPatch.context() as mp:
            mp.setattr(characterise, "BUILD", b.base / "build")
            ours = characterise.pin_capacitance(kit, b.pad, "pad", b.prep, b.netlist, b.corner,
                                                b.th, slew)
        log = run_case(kit, CAP_DECKS[cell], b, b.base / "pad_cap_ac")
        bias, c_pf, g_s = pad_cap_curve(log, IOVDD, BIAS_STEP_V)
        ref = charge_over_swing_pf(bias, c_pf, IOVDD)
        print(f"\n{cell} pad ref, driver off: pin_capacitance at slew {slew} ns {ours}; "
              f"AC charge over swing {ref:.6f} pF (C(V) {c_pf.min():.4f}..{c_pf.max():.4f} pF, "
              f"Re(Y) up to {g_s.max():.3g} S)")
        done[cell] = {"slew": slew, "ours": ours, "ref": ref, "g_s": g_s}
        return done[cell]
    return run


@pytest.mark.parametrize("edge", ["rise_capacitance_pf", "fall_capacitance_pf"])
@pytest.mark.parametrize("cell", [TRI16, INOUT30])
def test_pad_capacitance_matches_ac_charge_over_swing(pad_caps, cell, edge):
    """Within 2% (measured, ours / AC: sg13g2_IOPadTriOut16mA at slew 0.02 ns 0.158730 and
    0.158448 / 0.159791 pF, -0.66% and -0.84%; sg13g2_IOPadInOut30mA at slew 0.12 ns 0.235414
    and 0.235631 / 0.235862 pF, -0.19% and -0.10%). A factor of 2 is far outside. TriOut16mA's
    pin_capacitance at slew 0.12 ns gave 0.159818 / 0.159580 pF: the -0.7% is the 25 ps ramp's.
    Checked on a throwaway copy of the tree: with cap_side_state holding c2p_en at 1 all four
    comparisons fail (TriOut16mA 49.0 and 0.087 pF; InOut30mA raises CharError, a negative
    fall capacitance)."""
    got = pad_caps(cell)
    ours, ref = got["ours"][edge], got["ref"]
    assert within(ours, ref, CAP_PCT), (cell, edge, ours, ref)
    assert not within(2 * ours, ref, CAP_PCT) and not within(ours / 2, ref, CAP_PCT)


@pytest.mark.parametrize("cell", [TRI16, INOUT30])
def test_ac_reference_sees_the_driver_off(pad_caps, cell):
    """Re(Y) at every bias below 1e-7 S (measured at most about 2e-9 S): no driver holds the
    pad in the second simulation."""
    assert pad_caps(cell)["g_s"].max() < G_OFF_S, cell


def test_enabled_driver_is_far_off(kit, benches, pad_caps):
    """The product's measurement with c2p_en held at 1 (c2p = 0: the NMOS clamp holds the pad
    at 0 V and sinks current while the ramp source holds it at 3.3 V) gives a rise capacitance
    more than twice the driver-off value (measured 49.0 pF against 0.16 pF on
    sg13g2_IOPadTriOut16mA): an enabled driver in the capacitance bench cannot pass the
    comparison above."""
    off = pad_caps(TRI16)
    b = benches[TRI16]
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(characterise, "BUILD", b.base / "build_enabled")
        mp.setattr(characterise, "cap_side_state", lambda pad, pin: {"c2p": 0, "c2p_en": 1})
        on = characterise.pin_capacitance(kit, b.pad, "pad", b.prep, b.netlist, b.corner,
                                          b.th, off["slew"])
    print(f"\n{TRI16} pad ref, c2p_en = 1, c2p = 0: {on}")
    assert on["rise_capacitance_pf"] > 2 * off["ref"]
    assert not within(on["rise_capacitance_pf"], off["ref"], CAP_PCT)

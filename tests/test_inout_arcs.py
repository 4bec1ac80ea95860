"""The arcs of sg13g2_IOPadInOut30mA that signoff does not simulate ("no allowed input sequence
shows them": c2p_en -> pad three_state_enable, pad -> p2c, the capacitance of pin c2p_en), at
corner eol (126.85 C, aged): the committed fragment
liberty/ihp-sg13g2/eol/sg13g2_IOPadInOut30mA.lib against ngspice decks written apart from the
product's, on the netlist that the fragment was made from
(build/netlists/eol/sg13g2_IOPadInOut30mA.sp, made by `make netlists`; its age_point_hash must
be the fragment's).

- three_state_enable: tests/cases/inout_arcs/enable_inout30.sp, c2p held at the pad's target
  level, the pad started at the other rail by .ic (no pull), a plain c2p_en ramp; crossing times
  by ngspice meas, delays and transitions formed here.
- pad -> p2c with the driver disabled (c2p_en = 0, c2p = 0): tests/cases/inout_arcs/
  p2c_inout30.sp, the pad on an ideal ramp 0 <-> 3.3 V, p2c loaded; delay from the pad at 1.65 V
  to p2c at 0.6 V (negative at slow slews).
- c2p_en capacitance: the fragment's rise_capacitance and fall_capacitance (charge over swing of
  a fast ramp, c2p = 0, the pad held at 0 V through 50 ohm) against the small-signal C(V) of
  tests/cases/inout_arcs/c2p_en_cap_ac_inout30.sp integrated over the swing.

Each arc at one point of the kit's grid and one between grid points (the fragment's bilinear
value, tables.lookup), within signoff's arc bound (signoff/sg13g2_pads.limits.toml [limits]:
arc_error_pct of the ngspice value or arc_error_ps, the larger); capacitance within 5%.
Run folders under pytest's tmp_path; ngspice on one thread (spice.run writes .spiceinit).
"""

import hashlib
import re
import string
import tomllib
from pathlib import Path

import numpy as np
import pytest

from duty_drift import characterise, header, kit as kitmod, liberty, spice, tables
from duty_drift.agepoint import load_agepoint
from duty_drift.kit import ROOT
from tests.casefile import case_path, case_text

pytestmark = pytest.mark.ngspice

KIT = "ihp-sg13g2"
CELL = "sg13g2_IOPadInOut30mA"
CORNER = "eol"
FRAGMENT = ROOT / "liberty" / KIT / CORNER / f"{CELL}.lib"
NETLIST = characterise.netlist_path(CORNER, CELL)
LIMITS = ROOT / "signoff" / "sg13g2_pads.limits.toml"
ENABLE_DECK = "inout_arcs/enable_inout30.sp"
P2C_DECK = "inout_arcs/p2c_inout30.sp"
CAP_DECK = "inout_arcs/c2p_en_cap_ac_inout30.sp"
OTHER_AGE_NETLIST = "inout_arcs/netlist_other_age_point.sp"
NO_AGE_NETLIST = "inout_arcs/netlist_no_age_point.sp"

# point name in the decks: (input_net_transition ns, total_output_net_capacitance pF)
ENABLE_POINTS = {"g": (0.17, 3.0), "b": (0.45, 5.0)}
P2C_POINTS = {"g": (0.48, 0.096), "b": (1.4, 0.11)}
GRID, BETWEEN = "g", "b"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
VDD, IOVDD = 1.2, 3.3
EDGE_AT_NS = 0.5            # every deck's first input edge starts here
P2C_FALL_AT_NS = 4.0        # the pad's falling ramp in p2c_inout30.sp starts here
CAP_PCT = 5.0
CAP_STEP_V = 0.02
SETTLED = 0.02              # a node at rest is within 2% of its swing of the rail
G_PIN_S = 1e-7              # |Re(Y)| of c2p_en below this at every bias: no DC path
NS = 1e-9


def arc_bound() -> tuple[float, float]:
    """signoff's arc bound: percent of the ngspice value, and the floor in ns."""
    limits = tomllib.loads(LIMITS.read_text(encoding="utf-8"))["limits"]
    return float(limits["arc_error_pct"]), float(limits["arc_error_ps"]) * 1e-3


ARC_PCT, ARC_NS = arc_bound()


# Checks of this module, and their short tests (no ngspice).

def within(liberty_value: float, spice_value: float, pct: float, floor: float = 0.0) -> bool:
    """|liberty - spice| within pct % of |spice| or within floor, the larger."""
    return abs(liberty_value - spice_value) <= max(pct / 100 * abs(spice_value), floor)


def eol_netlist(path: Path, fragment_text: str) -> str:
    """The netlist the fragment was made from: there, of the cell at corner eol, with the
    fragment's age_point_hash. Returns the first 16 digits of the netlist's sha256, as the
    characterisation's figures name it (netlist_sha256)."""
    assert path.is_file(), f"{path} is missing: run make netlists (CI makes it before pytest)"
    text = path.read_text(encoding="utf-8")
    head = "\n".join(line for line in text.splitlines()[:12] if line.startswith("*"))
    assert f"{CELL}, kit {KIT}, corner {CORNER}" in head, \
        f"{path}: its header names no {CELL} of kit {KIT} at corner {CORNER}"
    m = re.search(r"^\* age_point_hash (?P<hash>\S+)$", head, re.M)
    assert m, f"{path}: its header names no age_point_hash (run make netlists)"
    want = liberty.read_age_point_hash(fragment_text)
    assert m["hash"] == want, (f"{path}: age_point_hash {m['hash']}, the fragment's is {want}: "
                               "not the netlist the fragment was made from (run make netlists)")
    assert re.search(rf"^\.subckt {CELL} ", text, re.M), f"{path}: no .subckt {CELL}"
    return hashlib.sha256(path.read_bytes()).hexdigest()[:16]


def printed(log: str, names: list[str]) -> dict[str, float]:
    """The values ngspice printed (`print name`) for the named measurements; each must be there."""
    got = spice.printed_values(log)
    missing = [n for n in names if n not in got]
    assert not missing, f"ngspice printed no value for {missing}"
    return {n: got[n] for n in names}


def enable_names(p: str) -> list[str]:
    return ([f"{p}_{e}_{w}" for e in "rf" for w in ("start", "end")] + [f"{p}_en50"]
            + [f"{p}_{e}{k}" for e in "rf" for k in (10, 50, 90)])


def enable_tables(v: dict[str, float], p: str) -> dict[str, float]:
    """Point p of enable_inout30.sp, ns: cell_rise and rise_transition of the c2p = 1 instance,
    cell_fall and fall_transition of the c2p = 0 one (slew_derate 1)."""
    en = v[f"{p}_en50"]
    r10, r50, r90 = (v[f"{p}_r{k}"] for k in (10, 50, 90))
    f10, f50, f90 = (v[f"{p}_f{k}"] for k in (10, 50, 90))
    assert EDGE_AT_NS * NS < en and EDGE_AT_NS * NS < r10 < r50 < r90, (p, en, r10, r50, r90)
    assert EDGE_AT_NS * NS < f90 < f50 < f10, (p, f90, f50, f10)
    return {"cell_rise": (r50 - en) / NS, "rise_transition": (r90 - r10) / NS,
            "cell_fall": (f50 - en) / NS, "fall_transition": (f10 - f90) / NS}


def p2c_names(p: str) -> list[str]:
    return ([f"{p}_lo_start", f"{p}_hi_start", f"{p}_end", f"{p}_pad_r50", f"{p}_pad_f50"]
            + [f"{p}_{e}{k}" for e in "rf" for k in (10, 50, 90)])


def p2c_tables(v: dict[str, float], p: str) -> dict[str, float]:
    """Point p of p2c_inout30.sp, ns: the pad's rising edge gives cell_rise and rise_transition,
    its falling edge cell_fall and fall_transition; a delay may be negative."""
    r10, r50, r90 = (v[f"{p}_r{k}"] for k in (10, 50, 90))
    f10, f50, f90 = (v[f"{p}_f{k}"] for k in (10, 50, 90))
    assert EDGE_AT_NS * NS < r10 < r50 < r90 < P2C_FALL_AT_NS * NS < f90 < f50 < f10, \
        (p, r10, r50, r90, f90, f50, f10)
    return {"cell_rise": (r50 - v[f"{p}_pad_r50"]) / NS, "rise_transition": (r90 - r10) / NS,
            "cell_fall": (f50 - v[f"{p}_pad_f50"]) / NS, "fall_transition": (f10 - f90) / NS}


def encap_curve(log: str, swing: float, step: float) -> tuple[np.ndarray, ...]:
    """Bias (V), C (pF) and Re(Y) (S) from the ENCAP lines of c2p_en_cap_ac_inout30.sp; the
    biases must run 0, step, ..., swing, one line each."""
    rows = [line.split()[1:] for line in log.splitlines() if line.startswith("ENCAP")]
    assert rows and all(len(r) == 3 for r in rows), f"ENCAP lines missing or garbled: {rows[:3]}"
    try:
        data = np.array(rows, dtype=float)
    except ValueError as err:
        raise AssertionError(f"ENCAP line garbled: {err}") from None
    n = round(swing / step) + 1
    assert data.shape[0] == n and np.allclose(data[:, 0], np.arange(n) * step, rtol=0,
                                              atol=1e-6), \
        f"ENCAP biases are not 0, {step:g}, ..., {swing:g} V: {data[:, 0]}"
    return data[:, 0], data[:, 1], data[:, 2]


def charge_over_swing_pf(bias: np.ndarray, c_pf: np.ndarray, swing: float) -> float:
    """Integral of C(V) dV from 0 to the swing (trapezoids), over the swing, pF."""
    assert bias[0] == 0.0 and abs(bias[-1] - swing) < 1e-6, (bias[0], bias[-1])
    assert np.all(np.diff(bias) > 0), "biases do not rise"
    return float(np.trapezoid(c_pf, bias)) / swing


def test_arc_bound_is_signoffs():
    assert (ARC_PCT, ARC_NS) == (5.0, 0.002)


def test_within_just_past_each_limit():
    # 5% of 1 ns is 50 ps
    assert within(1.0499, 1.0, ARC_PCT, ARC_NS) and within(0.9501, 1.0, ARC_PCT, ARC_NS)
    assert not within(1.0501, 1.0, ARC_PCT, ARC_NS)
    assert not within(0.9499, 1.0, ARC_PCT, ARC_NS)
    # the 2 ps floor above 5% of 0.02 ns (1 ps)
    assert within(0.0219, 0.02, ARC_PCT, ARC_NS) and not within(0.0221, 0.02, ARC_PCT, ARC_NS)
    # a negative delay: 5% of |-0.1 ns| is 5 ps
    assert within(-0.1049, -0.1, ARC_PCT, ARC_NS) and not within(-0.1051, -0.1, ARC_PCT, ARC_NS)
    # capacitance, no floor: 5% of 0.0264 pF
    assert within(0.02771, 0.0264, CAP_PCT) and not within(0.02773, 0.0264, CAP_PCT)


def test_printed_needs_every_name():
    log = "g_en50 = 6.0625e-10\ng_r50 = 2.95e-09\n"
    assert printed(log, ["g_en50", "g_r50"]) == {"g_en50": 6.0625e-10, "g_r50": 2.95e-09}
    with pytest.raises(AssertionError, match="g_r50"):
        printed("g_en50 = 6.0625e-10\n", ["g_en50", "g_r50"])
    with pytest.raises(AssertionError):          # garbled number; meas's own line is no value
        printed("g_en50 = 6.06x-10\ng_r50               =  2.95e-09 targ= 1e-9\n",
                ["g_en50", "g_r50"])


def _crossings(en, r, f):
    v = {"g_en50": en}
    v.update({f"g_r{k}": t for k, t in zip((10, 50, 90), r)})
    v.update({f"g_f{k}": t for k, t in zip((90, 50, 10), f)})
    return v


def test_enable_tables_hand_values_and_order():
    v = _crossings(0.6e-9, (2.4e-9, 2.9e-9, 3.4e-9), (1.9e-9, 2.2e-9, 2.6e-9))
    got = enable_tables(v, "g")
    assert got == pytest.approx({"cell_rise": 2.3, "rise_transition": 1.0, "cell_fall": 1.6,
                                 "fall_transition": 0.7}, abs=1e-12)
    with pytest.raises(AssertionError):          # a crossing before the edge: not the edge's
        enable_tables(_crossings(0.6e-9, (0.3e-9, 2.9e-9, 3.4e-9), (1.9e-9, 2.2e-9, 2.6e-9)), "g")
    with pytest.raises(AssertionError):          # 10% and 90% swapped
        enable_tables(_crossings(0.6e-9, (3.4e-9, 2.9e-9, 2.4e-9), (1.9e-9, 2.2e-9, 2.6e-9)), "g")


def test_p2c_tables_negative_delay_and_order():
    v = {"b_pad_r50": 1.375e-9, "b_pad_f50": 4.875e-9, "b_r10": 1.19e-9, "b_r50": 1.29e-9,
         "b_r90": 1.41e-9, "b_f90": 5.91e-9, "b_f50": 6.03e-9, "b_f10": 6.14e-9}
    got = p2c_tables(v, "b")
    assert got["cell_rise"] == pytest.approx(-0.085, abs=1e-12)
    assert got["cell_fall"] == pytest.approx(1.155, abs=1e-12)
    assert got["rise_transition"] == pytest.approx(0.22, abs=1e-12)
    with pytest.raises(AssertionError):          # the falling edge's crossing before the rise's
        p2c_tables(v | {"b_f90": 1.0e-9}, "b")


def _encap_log(biases, caps):
    return "".join(f"ENCAP {b:g} {c:g} -1e-09\n" for b, c in zip(biases, caps))


def test_encap_curve_reads_and_refuses():
    biases = [CAP_STEP_V * k for k in range(61)]
    bias, c, g = encap_curve(_encap_log(biases, [0.02] * 61), VDD, CAP_STEP_V)
    assert bias.size == 61 and np.all(c == 0.02) and np.all(g == -1e-9)
    with pytest.raises(AssertionError, match="missing"):
        encap_curve("DONE\n", VDD, CAP_STEP_V)
    with pytest.raises(AssertionError):          # one bias short of 1.2 V
        encap_curve(_encap_log(biases[:-1], [0.02] * 60), VDD, CAP_STEP_V)
    with pytest.raises(AssertionError):          # garbled number
        encap_curve(_encap_log(biases, [0.02] * 61).replace("ENCAP 0.6 0.02", "ENCAP 0.6 0.02x"),
                    VDD, CAP_STEP_V)
    with pytest.raises(AssertionError):          # a field missing
        encap_curve(_encap_log(biases, [0.02] * 61) + "ENCAP 1.22 0.02\n", VDD, CAP_STEP_V)


def test_charge_over_swing_hand_values():
    bias = np.arange(61) * CAP_STEP_V
    # constant 0.02 pF; C = 0.02 + 0.01 * V / 1.2 pF: the mean, 0.025 pF
    assert charge_over_swing_pf(bias, np.full(61, 0.02), VDD) == pytest.approx(0.02, rel=1e-12)
    assert charge_over_swing_pf(bias, 0.02 + 0.01 * bias / VDD, VDD) == pytest.approx(0.025,
                                                                                     rel=1e-12)
    with pytest.raises(AssertionError):          # stops at 1.18 V
        charge_over_swing_pf(bias[:-1], np.full(60, 0.02), VDD)


# The fragment, the netlist and the decks.

@pytest.fixture(scope="module")
def fragment_text():
    assert FRAGMENT.is_file(), f"{FRAGMENT} is missing"
    return FRAGMENT.read_text(encoding="utf-8")


@pytest.fixture(scope="module")
def fragment_run(fragment_text):
    m = liberty.GENERATED_RE.match(fragment_text.split("\n", 1)[0])
    assert m, f"{FRAGMENT}: first line is not a duty-drift 'Generated by' comment"
    return m["run_id"]


@pytest.fixture(scope="module")
def cell():
    return header.read_header(str(FRAGMENT), [CELL]).cell(CELL)


@pytest.fixture(scope="module")
def kit():
    return kitmod.load_kit(KIT)


@pytest.fixture(scope="module")
def netlist_sha256(fragment_text):
    return eol_netlist(NETLIST, fragment_text)


def test_missing_netlist_fails(tmp_path, fragment_text):
    with pytest.raises(AssertionError, match="run make netlists"):
        eol_netlist(tmp_path / "build" / "netlists" / CORNER / f"{CELL}.sp", fragment_text)


@pytest.mark.parametrize("rel, message", [(OTHER_AGE_NETLIST, "age_point_hash 0000000000000000"),
                                          (NO_AGE_NETLIST, "names no age_point_hash")])
def test_netlist_of_another_age_point_or_garbled_fails(fragment_text, rel, message):
    with pytest.raises(AssertionError, match=message):
        eol_netlist(case_path(rel), fragment_text)


def test_missing_deck_fails():
    with pytest.raises(AssertionError, match="missing"):
        case_path("inout_arcs/no_such_deck.sp")


def test_netlist_is_the_fragments(netlist_sha256, fragment_run):
    """There, at corner eol, with the fragment's age_point_hash."""
    assert netlist_sha256 and fragment_run


def ramp_ns(slew: float, thresholds: dict) -> float:
    """Full length of a straight ramp whose 10-90% time, times slew_derate, is slew."""
    t = thresholds
    assert t["slew_derate_from_library"] == 1.0
    lower, upper = t["slew_lower_threshold_pct_rise"], t["slew_upper_threshold_pct_rise"]
    assert (lower, upper) == (t["slew_lower_threshold_pct_fall"],
                              t["slew_upper_threshold_pct_fall"])
    return slew / ((upper - lower) / 100)


def _pwl(text: str, source: str) -> tuple[list[float], list[float]]:
    (pwl,) = re.findall(rf"^{source} \S+ 0 pwl\(([^)]*)\)$", text, re.M)
    items = pwl.split()
    return ([float(x.rstrip("n")) for x in items[0::2]], [float(x) for x in items[1::2]])


def _check_points(cell, related_pin, pin, timing_type, points):
    """The grid point is on the fragment's grid (and lookup gives its stored value); the point
    between grid points is strictly inside an interval of each axis."""
    t = cell.arc(related_pin, pin, timing_type).tables["cell_rise"]
    s, c = points[GRID]
    assert s in t.index_1 and c in t.index_2
    i, j = list(t.index_1).index(s), list(t.index_2).index(c)
    for tab in cell.arc(related_pin, pin, timing_type).tables.values():
        assert tables.lookup(tab.index_1, tab.index_2, tab.values, s, c) == tab.values[i][j]
    s, c = points[BETWEEN]
    for x, axis in ((s, t.index_1), (c, t.index_2)):
        assert axis[0] < x < axis[-1] and x not in axis


def test_enable_deck_is_at_the_points(cell):
    th = header.read_header(str(FRAGMENT), [CELL]).thresholds
    _check_points(cell, "c2p_en", "pad", "three_state_enable", ENABLE_POINTS)
    text = case_text(ENABLE_DECK)
    for p, (slew, load) in ENABLE_POINTS.items():
        t, v = _pwl(text, f"ven_{p}")
        assert v == [0.0, 0.0, VDD] and t[:2] == [0.0, EDGE_AT_NS]
        assert t[2] - t[1] == pytest.approx(ramp_ns(slew, th), abs=1e-12), p
        loads = re.findall(rf"^cload_{p}_[rf] pad_{p}_[rf] 0 (\S+)p$", text, re.M)
        assert [float(x) for x in loads] == [load, load], p
    assert set(re.findall(r"when v\(pad_\w+\)=(\S+)", text)) == {"0.33", "1.65", "2.97"}
    assert set(re.findall(r"when v\(en_\w+\)=(\S+)", text)) == {"0.6"}
    assert f"viovdd iovdd 0 {IOVDD:g}" in text and f"vvdd vdd 0 {VDD:g}" in text


def test_p2c_deck_is_at_the_points(cell):
    th = header.read_header(str(FRAGMENT), [CELL]).thresholds
    _check_points(cell, "pad", "p2c", "combinational", P2C_POINTS)
    text = case_text(P2C_DECK)
    for p, (slew, load) in P2C_POINTS.items():
        t, v = _pwl(text, f"vpad_{p}")
        ramp = ramp_ns(slew, th)
        assert v == [0.0, 0.0, IOVDD, IOVDD, 0.0]
        assert t[:2] == [0.0, EDGE_AT_NS] and t[3] == P2C_FALL_AT_NS
        assert t[2] - t[1] == pytest.approx(ramp, abs=1e-12), p
        assert t[4] - t[3] == pytest.approx(ramp, abs=1e-12), p
        assert re.findall(rf"^cload_{p} p2c_{p} 0 (\S+)p$", text, re.M) == [f"{load:g}"], p
    assert set(re.findall(r"when v\(pad_\w+\)=(\S+)", text)) == {"1.65"}
    assert set(re.findall(r"when v\(p2c_\w+\)=(\S+)", text)) == {"0.12", "0.6", "1.08"}
    assert "vc2p_en c2p_en 0 0" in text and "vc2p c2p 0 0" in text


def test_decks_are_on_the_kits_supplies_and_corner(kit):
    assert kit.supplies == {"vdd": VDD, "iovdd": IOVDD, "vss": 0.0, "iovss": 0.0}
    assert load_agepoint().corner(CORNER).temp_k == 400.0


# The runs.

def run_case(kit, rel: str, folder: Path) -> tuple[str, spice.RunResult]:
    """A deck of tests/cases/ with the kit's models, the eol netlist, the corner's temperature
    and the kit's options, run by ngspice in its own folder (one thread)."""
    text = string.Template(case_text(rel)).substitute(
        models=spice.model_lines(kit), netlist=str(NETLIST.resolve()),
        temp_c=f"{load_agepoint().corner(CORNER).temp_k - 273.15:.4f}",
        options=kit.spice_options)
    res = spice.run(kit, folder, text, Path(rel).name)
    print(f"\n{rel}: ngspice {res.user_s:.1f} s CPU in {folder}")
    return res.log, res


@pytest.fixture(scope="module")
def enable_second(kit, netlist_sha256, tmp_path_factory):
    log, _ = run_case(kit, ENABLE_DECK, tmp_path_factory.mktemp("enable"))
    return printed(log, [n for p in ENABLE_POINTS for n in enable_names(p)])


@pytest.fixture(scope="module")
def p2c_second(kit, netlist_sha256, tmp_path_factory):
    log, _ = run_case(kit, P2C_DECK, tmp_path_factory.mktemp("p2c"))
    return printed(log, [n for p in P2C_POINTS for n in p2c_names(p)])


@pytest.fixture(scope="module")
def cap_second(kit, netlist_sha256, tmp_path_factory):
    log, _ = run_case(kit, CAP_DECK, tmp_path_factory.mktemp("c2p_en_cap"))
    bias, c_pf, g_s = encap_curve(log, VDD, CAP_STEP_V)
    return {"c_pf": charge_over_swing_pf(bias, c_pf, VDD), "c_min": float(c_pf.min()),
            "c_max": float(c_pf.max()), "g_max": float(np.abs(g_s).max())}


def fragment_value(cell, related_pin, pin, timing_type, name, point) -> float:
    tab = cell.arc(related_pin, pin, timing_type).tables[name]
    return tables.lookup(tab.index_1, tab.index_2, tab.values, *point)


def _report(what, cell, arc, points, ours, fragment_run, netlist_sha256, deck):
    lines = [f"{CELL} {CORNER} {what}: fragment run {fragment_run} / {deck} on the netlist "
             f"sha256 {netlist_sha256}"]
    for p, point in points.items():
        for name in TABLES:
            lib = fragment_value(cell, *arc, name, point)
            lines.append(f"  slew {point[0]:g} ns load {point[1]:g} pF {name}: {lib * 1e3:.3f} / "
                         f"{ours[p][name] * 1e3:.3f} ps ({(lib - ours[p][name]) * 1e3:+.3f} ps)")
    print("\n" + "\n".join(lines))


# 1. three_state_enable c2p_en -> pad

ENABLE_ARC = ("c2p_en", "pad", "three_state_enable")


@pytest.fixture(scope="module")
def enable_ours(enable_second, cell, fragment_run, netlist_sha256):
    ours = {p: enable_tables(enable_second, p) for p in ENABLE_POINTS}
    _report("c2p_en->pad three_state_enable", cell, ENABLE_ARC, ENABLE_POINTS, ours,
            fragment_run, netlist_sha256, ENABLE_DECK)
    return ours


@pytest.mark.parametrize("p", list(ENABLE_POINTS))
def test_enable_pad_starts_at_the_other_rail_and_settles(enable_second, p):
    v = enable_second
    for key, rail in ((f"{p}_r_start", 0.0), (f"{p}_f_start", IOVDD),
                      (f"{p}_r_end", IOVDD), (f"{p}_f_end", 0.0)):
        assert abs(v[key] - rail) < SETTLED * IOVDD, (key, v[key])


@pytest.mark.parametrize("name", TABLES)
@pytest.mark.parametrize("p", list(ENABLE_POINTS))
def test_enable_fragment_matches_second_simulation(enable_ours, cell, p, name):
    """Measured (fragment of run r20261220T2252Z-87f100 / ngspice, ps): slew 0.17 ns load 3 pF
    cell_rise 2344.67 / 2343.72, cell_fall 1661.78 / 1661.81, rise_transition 987.13 / 986.49,
    fall_transition 761.84 / 761.23; slew 0.45 ns load 5 pF (bilinear) cell_rise 2602.49 /
    2610.76 (-0.32%), cell_fall 1866.62 / 1872.26, rise_transition 1287.39 / 1288.95,
    fall_transition 1039.37 / 1039.21."""
    lib = fragment_value(cell, *ENABLE_ARC, name, ENABLE_POINTS[p])
    assert within(lib, enable_ours[p][name], ARC_PCT, ARC_NS), (p, name, lib, enable_ours[p])


# 2. pad -> p2c, the driver disabled

P2C_ARC = ("pad", "p2c", "combinational")


@pytest.fixture(scope="module")
def p2c_ours(p2c_second, cell, fragment_run, netlist_sha256):
    ours = {p: p2c_tables(p2c_second, p) for p in P2C_POINTS}
    _report("pad->p2c", cell, P2C_ARC, P2C_POINTS, ours, fragment_run, netlist_sha256, P2C_DECK)
    return ours


@pytest.mark.parametrize("p", list(P2C_POINTS))
def test_p2c_rests_before_each_edge_and_at_the_end(p2c_second, p):
    v = p2c_second
    for key, rail in ((f"{p}_lo_start", 0.0), (f"{p}_hi_start", VDD), (f"{p}_end", 0.0)):
        assert abs(v[key] - rail) < SETTLED * VDD, (key, v[key])


@pytest.mark.parametrize("name", TABLES)
@pytest.mark.parametrize("p", list(P2C_POINTS))
def test_p2c_fragment_matches_second_simulation(p2c_ours, cell, p, name):
    """Measured (fragment of run r20261220T2252Z-87f100 / ngspice, ps): slew 0.48 ns load
    0.096 pF cell_rise 107.95 / 107.75, cell_fall 667.82 / 667.64, rise_transition 188.51 /
    188.42, fall_transition 212.11 / 211.85; slew 1.4 ns load 0.11 pF (bilinear) cell_rise
    -87.90 / -87.76 (negative: p2c crosses 0.6 V before the pad crosses 1.65 V), and the other
    three within 1 ps."""
    lib = fragment_value(cell, *P2C_ARC, name, P2C_POINTS[p])
    assert within(lib, p2c_ours[p][name], ARC_PCT, ARC_NS), (p, name, lib, p2c_ours[p])


# 3. capacitance of pin c2p_en

@pytest.mark.parametrize("name", ["rise_capacitance", "fall_capacitance"])
def test_c2p_en_capacitance_matches_ac_charge_over_swing(cap_second, cell, fragment_run,
                                                         netlist_sha256, name):
    """Within 5% (measured: AC 0.026357 pF, C(V) 0.0199..0.0852 pF with its peak near 0.55 V,
    the same to 0.01% at a 5 mV step; fragment rise 0.026298 (-0.2%), fall 0.027295 (+3.6%)).
    The fragment's rise and fall differ by 3.8% while the pin's DC current is below 1 nA at 0
    and 1.2 V: the fall's excess is the product's transient, not leakage; it is inside the
    bound."""
    lib = cell.pins["c2p_en"].capacitances[name]
    ref = cap_second["c_pf"]
    print(f"\n{CELL} {CORNER} c2p_en {name}: fragment run {fragment_run} {lib:.6f} pF / "
          f"{CAP_DECK} on the netlist sha256 {netlist_sha256} {ref:.6f} pF "
          f"({(lib / ref - 1) * 100:+.2f}%), C(V) {cap_second['c_min']:.4f}.."
          f"{cap_second['c_max']:.4f} pF, |Re(Y)| up to {cap_second['g_max']:.3g} S")
    assert cap_second["g_max"] < G_PIN_S
    assert within(lib, ref, CAP_PCT), (name, lib, ref)


# 4. a swapped edge would fail

@pytest.mark.parametrize("lib_name, ours_name", [("cell_rise", "cell_fall"),
                                                 ("cell_fall", "cell_rise"),
                                                 ("rise_transition", "fall_transition"),
                                                 ("fall_transition", "rise_transition")])
def test_enable_swapped_edge_misses(enable_ours, cell, lib_name, ours_name):
    """cell_rise against the c2p = 0 instance (and the like): at the grid point the fragment
    and the other edge differ by more than 20% (cell_rise 2343 ps against cell_fall 1662 ps,
    rise_transition 986 ps against fall_transition 761 ps)."""
    lib = fragment_value(cell, *ENABLE_ARC, lib_name, ENABLE_POINTS[GRID])
    assert not within(lib, enable_ours[GRID][ours_name], ARC_PCT, ARC_NS)


@pytest.mark.parametrize("lib_name, ours_name", [("cell_rise", "cell_fall"),
                                                 ("cell_fall", "cell_rise"),
                                                 ("rise_transition", "fall_transition"),
                                                 ("fall_transition", "rise_transition")])
def test_p2c_swapped_edge_misses(p2c_ours, cell, lib_name, ours_name):
    """At the grid point cell_rise 108 ps against cell_fall 668 ps, rise_transition 189 ps
    against fall_transition 212 ps (12%)."""
    lib = fragment_value(cell, *P2C_ARC, lib_name, P2C_POINTS[GRID])
    assert not within(lib, p2c_ours[GRID][ours_name], ARC_PCT, ARC_NS)

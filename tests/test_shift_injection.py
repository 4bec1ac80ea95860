"""The shift injection of the prepared netlist (architecture section 5, design review R2): one DC
source in series with the gate of every PMOS instance, `vdvth_<id> g_<id> <gate> dc <shift>`; a
positive shift raises the PMOS |Vth| by that value; NMOS instances are written as the kit writes
them.

On one PMOS of each kit (ihp-sg13g2: sg13_lv_pmos, PSP; sky130: sky130_fd_pr__pfet_g5v0d10v5,
BSIM4), written as case files in the form of the kit's cell SPICE (shift_injection/ihp-sg13g2.sp,
shift_injection/sky130.sp) and made into shifted netlists by netlist.prepare and netlist.render:

(a) at two DC bias points (|Vgs| = the supply, and |Vgs| near |Vth|; |Vds| = the supply), the
    drain current with the rendered shift equals the fresh device's (shift altered to 0) with its
    gate moved by the shift towards the source supply, within 1e-6 relative; and it is smaller in
    magnitude than the fresh device's at the same gate voltage.
(b) in an inverter of kit devices (ramp input, load capacitor), the shift slows the rising
    (PMOS-pulled) output edge and changes the falling (NMOS-pulled) edge by far less.
(c) the rendered netlist has one source per PMOS and none on an NMOS.

One ngspice session per kit (deck template shift_injection/bench.sp) runs (a) and (b): the
sources are altered in the .control block (`alter @v.<instance>.vdvth_<id>[dc] = 0`), so the
kit's models load once.
"""
from __future__ import annotations

import dataclasses
import string

import pytest

from duty_drift import kit as kitmod, netlist, spice
from duty_drift.netlist import NetlistError
from tests.casefile import case_path, case_text

SHIFT_V = 0.05
# (a): relative difference of the two drain currents; the same circuit solved twice, so
# ngspice's Newton solution, not the model, sets it (measured: 0 and 1.6e-14, kit options)
EQUIVALENCE_REL = 1e-6
# (a): a swapped sign (the gate moved away from the source) must miss by far more than that
SWAPPED_REL_MIN = 1e-3

# (b): delays between 50% of the supply on the input and 50% on the output
DELAY_LEVEL = 0.5
# the rising delay grows by at least 1% with the shift
RISE_SLOWDOWN_MIN = 0.01
# the falling delay changes by at most a fifth of the rising delay's change (absolute times)
FALL_TO_RISE_CHANGE_MAX = 0.2
# input edges (s) and load
RAMP_S = 100e-12
T_FALL_START_S = 0.5e-9
T_RISE_START_S = 3.5e-9
T_STOP_S = 6.5e-9
T_MAX_STEP_S = 1e-12
C_LOAD_F = 50e-15

# per kit: the case file, its supply net (of kits/<kit>.toml [supplies]) and |Vgs| near |Vth|
# (V; the guard in test (a) checks it against the fresh device's printed vth)
KITS = {
    "ihp-sg13g2": {"case": "shift_injection/ihp-sg13g2.sp", "supply": "vdd", "near_vgs": 0.40},
    "sky130": {"case": "shift_injection/sky130.sp", "supply": "vddio", "near_vgs": 0.85},
}
# |Vgs| near |Vth| is within this of the fresh device's vth at that point (V)
NEAR_VTH_V = 0.1


def case_kit(name: str) -> kitmod.Kit:
    """The kit with its cell SPICE replaced by the case file (models and devices the kit's)."""
    kit = kitmod.load_kit(name)
    return dataclasses.replace(kit, cell_spice=str(case_path(KITS[name]["case"])))


@pytest.fixture(scope="module", params=list(KITS))
def prepared(request):
    kit = case_kit(request.param)
    one = netlist.prepare(kit, "one_pmos")
    inv = netlist.prepare(kit, "inverter")
    return kit, one, inv


def shifted_text(prep: netlist.Prepared) -> str:
    return netlist.render(prep, {p.path: SHIFT_V for p in prep.pmos},
                          [f"{prep.kit} {prep.cell}, shift injection test netlist"])


def value(vals: dict[str, float], name: str) -> float:
    assert name in vals, f"ngspice printed no {name}"
    return vals[name]


def inner_name(kit, pmos: netlist.Pmos, instance: str) -> str:
    """@-name of the kit device's inner model instance (its letter first, as ngspice names it)."""
    inner = kit.devices[pmos.model]["inner"]
    return f"{inner[0]}.{instance}.{pmos.path}.{inner}"


def bench_deck(kit, one, inv) -> tuple[str, dict[str, float]]:
    vdd = kit.supplies[KITS[kit.name]["supply"]]
    vgs = {"on": vdd, "near": KITS[kit.name]["near_vgs"]}
    gate_v = {point: vdd - v for point, v in vgs.items()}
    p_one, p_inv = one.pmos[0], inv.pmos[0]
    src_one = f"@v.xone.{p_one.source_name}[dc]"
    src_inv = f"@v.xinv.{p_inv.source_name}[dc]"
    vth = f"@{inner_name(kit, p_one, 'xone')}[vth]"

    def op(name: str, vg: float, extra: str = "") -> list[str]:
        lines = [f"alter vg dc = {vg:.12g}", "op", f"let {name} = i(vd)", f"print {name}"]
        if extra:
            lines += [f"let {extra} = {vth}", f"print {extra}"]
        return lines

    dc = ["let dvth_rendered = " + src_one, "print dvth_rendered"]
    for point, vg in gate_v.items():
        dc += op(f"i_shift_{point}", vg)
    dc += [f"alter {src_one} = 0", "let dvth_fresh = " + src_one, "print dvth_fresh"]
    for point, vg in gate_v.items():
        dc += op(f"i_fresh_{point}", vg, f"vth_fresh_{point}")
        dc += op(f"i_moved_{point}", vg + SHIFT_V)       # towards the source supply
        dc += op(f"i_swapped_{point}", vg - SHIFT_V)     # what a swapped sign would give

    level = DELAY_LEVEL * vdd
    tran = []
    for case in ("shift", "fresh"):
        if case == "fresh":
            tran.append(f"alter {src_inv} = 0")
        tran += [f"let dvth_inv_{case} = {src_inv}", f"print dvth_inv_{case}",
                 f"tran {T_MAX_STEP_S:g} {T_STOP_S:g} 0 {T_MAX_STEP_S:g}",
                 f"meas tran rise_{case} trig v(in_inv) val={level:g} fall=1 "
                 f"targ v(out_inv) val={level:g} rise=1",
                 f"meas tran fall_{case} trig v(in_inv) val={level:g} rise=1 "
                 f"targ v(out_inv) val={level:g} fall=1",
                 f"print rise_{case}", f"print fall_{case}"]
    deck = string.Template(case_text("shift_injection/bench.sp")).substitute(
        kit=kit.name, shift_v=f"{SHIFT_V:g}", model_lines=spice.model_lines(kit),
        options=kit.spice_options, netlists=shifted_text(one) + shifted_text(inv),
        vdd=f"{vdd:g}", t_fall_start=f"{T_FALL_START_S:g}",
        t_fall_end=f"{T_FALL_START_S + RAMP_S:g}", t_rise_start=f"{T_RISE_START_S:g}",
        t_rise_end=f"{T_RISE_START_S + RAMP_S:g}", cload=f"{C_LOAD_F:g}",
        dc_lines="\n".join(dc), tran_lines="\n".join(tran))
    return deck, vgs


@pytest.fixture(scope="module")
def bench(prepared, tmp_path_factory):
    kit, one, inv = prepared
    deck, vgs = bench_deck(kit, one, inv)
    folder = tmp_path_factory.mktemp(f"shift_injection_{kit.name}")
    res = spice.run(kit, folder, deck, "bench.sp")
    print(f"\n{kit.name}: ngspice {res.user_s:.2f} s user, {res.wall_s:.2f} s wall")
    return kit, spice.printed_values(res.log), vgs


# ---------------------------------------------------------------- (a) DC equivalence and sense

@pytest.mark.ngspice
@pytest.mark.parametrize("point", ["on", "near"])
def test_shift_equals_gate_moved_towards_source(bench, point):
    kit, vals, vgs = bench
    # the source holds the rendered shift, then 0 for the fresh device
    assert value(vals, "dvth_rendered") == SHIFT_V
    assert value(vals, "dvth_fresh") == 0.0
    i_shift = abs(value(vals, f"i_shift_{point}"))
    i_moved = abs(value(vals, f"i_moved_{point}"))
    i_swapped = abs(value(vals, f"i_swapped_{point}"))
    vth = abs(value(vals, f"vth_fresh_{point}"))
    rel = abs(i_shift - i_moved) / i_moved
    miss = abs(i_shift - i_swapped) / i_swapped
    print(f"\n{kit.name} |Vgs| {vgs[point]:g} V (vth {vth:.4f} V): I shifted {i_shift:.9e} A, "
          f"I fresh at |Vgs| - {SHIFT_V:g} V {i_moved:.9e} A, relative difference {rel:.3g}; "
          f"at |Vgs| + {SHIFT_V:g} V {i_swapped:.9e} A ({miss:.3g})")
    if point == "near":
        assert abs(vgs[point] - vth) <= NEAR_VTH_V
    assert i_moved > 0
    assert rel <= EQUIVALENCE_REL
    assert miss >= SWAPPED_REL_MIN


@pytest.mark.ngspice
@pytest.mark.parametrize("point", ["on", "near"])
def test_positive_shift_lowers_pmos_current(bench, point):
    kit, vals, vgs = bench
    i_shift = abs(value(vals, f"i_shift_{point}"))
    i_fresh = abs(value(vals, f"i_fresh_{point}"))
    i_swapped = abs(value(vals, f"i_swapped_{point}"))
    print(f"\n{kit.name} |Vgs| {vgs[point]:g} V: I fresh {i_fresh:.6e} A, shifted "
          f"{i_shift:.6e} A ({i_shift / i_fresh - 1:+.2%}), swapped sign {i_swapped:.6e} A")
    # |Vth| raised: less current; with the sign swapped the current would exceed the fresh one
    assert i_shift < i_fresh * (1 - SWAPPED_REL_MIN)
    assert i_swapped > i_fresh


# ---------------------------------------------------------------- (b) sense on an edge

@pytest.mark.ngspice
def test_positive_shift_slows_pmos_pulled_edge(bench):
    kit, vals, _ = bench
    assert value(vals, "dvth_inv_shift") == SHIFT_V
    assert value(vals, "dvth_inv_fresh") == 0.0
    rise_shift, rise_fresh = value(vals, "rise_shift"), value(vals, "rise_fresh")
    fall_shift, fall_fresh = value(vals, "fall_shift"), value(vals, "fall_fresh")
    d_rise, d_fall = rise_shift - rise_fresh, fall_shift - fall_fresh
    print(f"\n{kit.name} inverter, {C_LOAD_F * 1e15:g} fF, {RAMP_S * 1e12:g} ps ramp: "
          f"rise {rise_fresh * 1e12:.3f} -> {rise_shift * 1e12:.3f} ps "
          f"({d_rise / rise_fresh:+.2%}), fall {fall_fresh * 1e12:.3f} -> "
          f"{fall_shift * 1e12:.3f} ps ({d_fall / fall_fresh:+.2%})")
    assert rise_fresh > 0 and fall_fresh > 0
    assert d_rise >= RISE_SLOWDOWN_MIN * rise_fresh
    assert abs(d_fall) <= FALL_TO_RISE_CHANGE_MAX * d_rise


# ---------------------------------------------------------------- (c) NMOS never touched

def _element_lines(text: str) -> list[list[str]]:
    return [line.split() for line in text.splitlines()
            if line.strip() and not line.startswith(("*", "."))]


@pytest.mark.parametrize("cell", ["one_pmos", "inverter"])
def test_one_source_per_pmos_none_on_nmos(prepared, cell):
    kit, one, inv = prepared
    prep = one if cell == "one_pmos" else inv
    raw = netlist.flatten(netlist.parse_subckts(case_text(KITS[kit.name]["case"])), cell)
    kinds = {leaf.path: kit.devices[leaf.model]["kind"] for leaf in raw}
    assert sorted(kinds.values()) == (["pmos"] if cell == "one_pmos" else ["nmos", "pmos"])
    assert [p.path for p in prep.pmos] == [path for path, k in kinds.items() if k == "pmos"]
    lines = _element_lines(shifted_text(prep))
    sources = [w for w in lines if w[0].startswith("v")]
    # exactly one source per PMOS, between its own gate node and the kit's gate net
    assert [w[0] for w in sources] == [f"vdvth_{p.path}" for p in prep.pmos]
    for p, w in zip(prep.pmos, sources):
        assert w[1:] == [f"g_{p.path}", p.gate, "dc", f"{SHIFT_V:g}"]
    by_name = {w[0]: w for w in lines if not w[0].startswith("v")}
    for leaf in raw:
        written = by_name[leaf.path]
        if kinds[leaf.path] == "pmos":
            assert written[1:5] == [leaf.nodes[0], f"g_{leaf.path}", *leaf.nodes[2:]]
        else:
            # the NMOS line as the kit writes it: its own gate net, no injected node
            assert written == [leaf.path, *leaf.nodes, leaf.model, *leaf.params.split()]
            assert not any(n.startswith("g_") for n in written[1:5])
    assert len(by_name) == len(raw)


def test_render_refuses_a_shift_on_nmos(prepared):
    kit, _, inv = prepared
    nmos = [leaf.path for leaf in inv.leaves if kit.devices[leaf.model]["kind"] == "nmos"]
    assert len(nmos) == 1
    with pytest.raises(NetlistError, match="not PMOS"):
        netlist.render(inv, {nmos[0]: SHIFT_V}, ["refused"])

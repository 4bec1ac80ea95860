"""Ageing invariants (architecture section 11): at the eol corner of agepoints/default.toml against
a fresh run at the same 400 K (Corner('fresh400', 400.0, 0.0)), so that only the PMOS shifts
differ.

- PMOS-driven edges are not faster at eol.
- Which edges are NMOS-only: read from the netlists, stage by stage (none on these two cells).
- The NMOS-only stage that these cells do have: the last stage of sg13g2_IOPadOut4mA's pad fall,
  ngate's 50% to pad's 50% (xnclamp pulls pad low), moves less than its tolerance.

Netlists and run folders go to pytest's tmp_path (characterise.BUILD is patched), through
characterise.write_netlist and characterise.sweep as the characterisation uses them.
"""


import pytest

from duty_drift import characterise, duty, header, kit as kitmod, measure, netlist, spice
from duty_drift.agepoint import Corner, load_agepoint

pytestmark = pytest.mark.ngspice

KIT = "ihp-sg13g2"
OUT4 = "sg13g2_IOPadOut4mA"
IN = "sg13g2_IOPadIn"
POINTS = {OUT4: [(0.02, 1.0), (1.26, 7.0)],      # (slew ns, load pF)
          IN: [(0.12, 0.024), (1.2, 0.144)]}
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
NS = 1e-9


@pytest.fixture(scope="module")
def kit():
    return kitmod.load_kit(KIT)


@pytest.fixture(scope="module")
def th(kit):
    return characterise.thresholds(header.read_header(kit.liberty_ref, [OUT4, IN]))


def _ngate_loop(pad, arc, points, th, v_in):
    """delay_slew_point.sp per point as sweep() renders it, with ngate and pgate written too."""
    loop, plan = [], []
    for k, (slew, load) in enumerate(points):
        ramp = measure.ramp_time(slew, th)
        half = ramp + arc["settle_base_ns"] + arc["settle_ns_per_pf"] * load
        td, period = 0.5, 2 * half
        tstop = td + period
        wave = f"g{k}.txt"
        text = spice.render("delay_slew_point.sp", vin=f"{v_in:g}", td=f"{td:g}n",
                            ramp=f"{ramp:.6g}n", width=f"{half - ramp:.6g}n",
                            period=f"{period * 2:.6g}n", load=f"{load:.6g}p",
                            tstep=f"{tstop / 2000:.4g}n", tstop=f"{tstop:.6g}n",
                            tmax=f"{tstop / 2000:.4g}n", wave=wave,
                            related_pin="c2p", pin="pad").rstrip()
        plain = f"wrdata {wave} v(c2p) v(pad)"
        assert plain in text
        loop.append(text.replace(plain, f"{plain} v(xdut.ngate) v(xdut.pgate)"))
        plan.append((slew, load, td, half, wave))
    return "\n".join(loop), plan


def _ngate_run(kit, pad, prep, nl, corner, th, folder):
    """Out4mA pad fall: c2p 50%, ngate 50%, pgate 50%, pad 50% and ngate's 10-90% time."""
    arc = pad.arcs[0]
    v_in, v_out = kit.supplies["vdd"], kit.supplies["iovdd"]
    loop, plan = _ngate_loop(pad, arc, POINTS[OUT4], th, v_in)
    deck = spice.render("delay_slew.sp", cell=OUT4, related_pin="c2p", pin="pad",
                        corner=corner.name, model_lines=spice.model_lines(kit), netlist=str(nl),
                        temp_c=f"{corner.temp_k - 273.15:.4f}", options=kit.spice_options,
                        supply_lines=duty.supply_lines(kit, prep.ports), static_lines="",
                        vin=f"{v_in:g}", ports=" ".join(prep.ports), loop=loop)
    spice.run(kit, folder, deck, "delay_slew.sp")
    out = {}
    for slew, load, td, half, wave in plan:
        t, vc, vp, vn, vg = measure.read_wrdata(folder / wave, 5)
        after = (td + half) * NS
        what = f"{OUT4} {corner.name} slew {slew} load {load} pad fall"
        lo, mid, hi = 0.1 * v_out, 0.5 * v_out, 0.9 * v_out
        n10 = measure.crossing(t, vn, lo, True, after, what + " ngate 10%")
        g10 = measure.crossing(t, vg, lo, True, after, what + " pgate 10%")
        out[(slew, load)] = {
            "c2p_50": measure.crossing(t, vc, 0.5 * v_in, False, after, what + " c2p"),
            "ngate_50": measure.crossing(t, vn, mid, True, after, what + " ngate 50%"),
            "pgate_50": measure.crossing(t, vg, mid, True, after, what + " pgate 50%"),
            "pad_50": measure.crossing(t, vp, mid, False, after, what + " pad 50%"),
            "ngate_tr": measure.crossing(t, vn, hi, True, n10, what + " ngate 90%") - n10,
            "pgate_tr": measure.crossing(t, vg, hi, True, g10, what + " pgate 90%") - g10,
        }
    return out


@pytest.fixture(scope="module")
def runs(kit, th, tmp_path_factory):
    """Per (cell, corner): the sweep's four tables at each point, the Shifted of write_netlist,
    and for Out4mA the internal ngate/pgate crossings of the pad fall."""
    base = tmp_path_factory.mktemp("invariants")
    age = load_agepoint()
    corners = {"fresh400": Corner("fresh400", 400.0, 0.0), "eol": age.corner("eol")}
    assert corners["eol"].temp_k == 400.0 and corners["eol"].lifetime_s > 0
    out = {}
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(characterise, "BUILD", base / "build")
        for cell in (OUT4, IN):
            pad = kitmod.load_pad(KIT, cell)
            for name, corner in corners.items():
                nl, prep, shifted = characterise.write_netlist(kit, pad, age, corner)
                assert nl.is_relative_to(base)
                pts = [characterise.Point(s, c) for s, c in POINTS[cell]]
                vals = characterise.sweep(kit, pad, pad.arcs[0], prep, nl, corner, th, pts,
                                          base / f"sweep_{cell}_{name}")
                vals.pop("_cost")
                rec = {"tables": vals, "shifted": shifted, "prep": prep, "netlist": nl}
                if cell == OUT4:
                    rec["ngate"] = _ngate_run(kit, pad, prep, nl, corner, th,
                                              base / f"ngate_{name}")
                out[(cell, name)] = rec
    # the fresh corner has no shift, the eol corner has one on every stressed PMOS
    for cell in (OUT4, IN):
        assert all(v == 0.0 for v in out[(cell, "fresh400")]["shifted"].shifts_v.values())
        assert all(v > 0.0 for v in out[(cell, "eol")]["shifted"].shifts_v.values())
    return out


def _print_changes(runs, cell, pt):
    """All four edges, fresh400 -> eol, change relative to |fresh|."""
    a, b = runs[(cell, "fresh400")]["tables"][pt], runs[(cell, "eol")]["tables"][pt]
    parts = [f"{n} {a[n] * 1e3:.2f} -> {b[n] * 1e3:.2f} ps "
             f"({(b[n] - a[n]) / abs(a[n]) * 100:+.2f}%)" for n in TABLES]
    print(f"\n{cell} eol against fresh400 (400 K), slew {pt[0]} ns load {pt[1]} pF:\n  "
          + "\n  ".join(parts))


@pytest.mark.parametrize("point", POINTS[OUT4])
def test_out4ma_pad_rise_not_faster_at_eol(runs, point):
    """pad rising is pulled up by the PMOS clamp xpclamp (and lvld_n of the pgate level shifter
    by xp_lvld_n): cell_rise and rise_transition do not fall at eol."""
    _print_changes(runs, OUT4, point)
    a, b = runs[(OUT4, "fresh400")]["tables"][point], runs[(OUT4, "eol")]["tables"][point]
    for name in ("cell_rise", "rise_transition"):
        assert b[name] >= a[name], (name, point, a[name], b[name])


@pytest.mark.parametrize("point", POINTS[IN])
def test_iopadin_pmos_edges_not_faster_at_eol(runs, point):
    """p2c rising is pulled up by xp_lvinv (its last stage); p2c falling passes through
    padres_n rising, pulled up by xp_hvinv: those delays and the rise transition do not fall.
    fall_transition is the NMOS xn_lvinv's and is printed, not asserted."""
    _print_changes(runs, IN, point)
    a, b = runs[(IN, "fresh400")]["tables"][point], runs[(IN, "eol")]["tables"][point]
    for name in ("cell_rise", "rise_transition", "cell_fall"):
        assert b[name] >= a[name], (name, point, a[name], b[name])


# Which edges are NMOS-only: stage by stage from the netlist.
# Each edge: the input pattern before and after, and its stages as (net, direction, PMOS named by
# hand that pulls the net up, or None where NMOS pull it down / a resistor passes it).
EDGES = {
    (OUT4, "pad rise"): ({"c2p": 0}, {"c2p": 1}, [
        ("xgatelu.xpgate_levelup.i_n", "fall", None),          # xn_i_inv
        ("xgatelu.xpgate_levelup.lvld", "fall", None),         # xn_lvld, gate c2p
        ("xgatelu.xpgate_levelup.lvld_n", "rise", {"xgatelu.xpgate_levelup.xp_lvld_n"}),
        ("pgate", "fall", None),                               # xn_lvld_n_inv
        ("pad", "rise", {"xpclamp.xclamp_g0_r0", "xpclamp.xclamp_g0_r1",
                         "xpclamp.xclamp_g1_r0", "xpclamp.xclamp_g1_r1"}),
    ]),
    (OUT4, "pad fall"): ({"c2p": 1}, {"c2p": 0}, [
        ("xgatelu.xngate_levelup.i_n", "rise", {"xgatelu.xngate_levelup.xp_i_inv"}),
        ("xgatelu.xngate_levelup.lvld_n", "fall", None),       # xn_lvld_n, gate i_n
        ("ngate", "rise", {"xgatelu.xngate_levelup.xp_lvld_n_inv"}),
        ("pad", "fall", None),                                 # xnclamp
    ]),
    (IN, "p2c rise"): ({"pad": 0}, {"pad": 1}, [
        ("xleveldown.padres", "rise", "rppd"),                 # through the resistor xr
        ("xleveldown.padres_n", "fall", None),                 # xn_hvinv
        ("p2c", "rise", {"xleveldown.xp_lvinv"}),
    ]),
    (IN, "p2c fall"): ({"pad": 1}, {"pad": 0}, [
        ("xleveldown.padres", "fall", "rppd"),
        ("xleveldown.padres_n", "rise", {"xleveldown.xp_hvinv"}),
        ("p2c", "fall", None),                                 # xn_lvinv
    ]),
}


@pytest.fixture(scope="module")
def op_levels(kit, tmp_path_factory):
    """Node voltages of every stage net at each pattern of each cell: one .op a pattern on the
    fresh netlist at 400 K (logic_op.sp)."""
    base = tmp_path_factory.mktemp("stage_op")
    out = {}
    for cell in (OUT4, IN):
        pad = kitmod.load_pad(KIT, cell)
        prep = netlist.prepare(kit, cell)
        nl = base / f"{cell}.sp"
        nl.write_text(netlist.render(prep, {}, [f"{cell} fresh, test netlist"]))
        nets = sorted({n for (c, _), (_, _, st) in EDGES.items() if c == cell for n, _, _ in st})
        loop = []
        for value in (0, 1):
            for pin in pad.inputs():
                loop.append(f"alter v_{pin} dc = {kit.supplies[pad.pins[pin]['domain']] * value:g}")
            loop.append("op")
            loop.append(f"echo PATTERN {value}")
            loop += [f"print v({duty.top_node(prep, n)})" for n in nets]
            loop.append("destroy all")
        deck = spice.render("logic_op.sp", cell=cell, corner="400 K",
                            model_lines=spice.model_lines(kit), netlist=str(nl),
                            temp_c="126.8500", options=kit.spice_options,
                            supply_lines=duty.supply_lines(kit, prep.ports),
                            input_lines="\n".join(f"V_{p} {p} 0 0" for p in pad.inputs()),
                            ports=" ".join(prep.ports), loop="\n".join(loop))
        res = spice.run(kit, base / f"op_{cell}", deck, "logic_op.sp")
        blocks = res.log.split("PATTERN ")
        assert len(blocks) == 3
        levels = {}
        for block in blocks[1:]:
            value = int(block.split()[0])
            vals = spice.printed_values(block)
            levels[value] = {n: vals[f"v({duty.top_node(prep, n)})"] for n in nets}
        out[cell] = (prep, levels)
    return out


def _channel_devices(kit, prep, net):
    """(path, kind, other channel terminal) of every MOS whose drain or source is net."""
    found = []
    for leaf in prep.leaves:
        dev = kit.devices.get(leaf.model)
        if dev is None:
            continue
        d, _, s, _ = leaf.nodes
        if net in (d, s):
            found.append((leaf.path, dev["kind"], s if d == net else d))
    return found


def kit_pad_domain(cell, pin):
    return kitmod.load_pad(KIT, cell).pins[pin]["domain"]


@pytest.mark.parametrize("edge", list(EDGES), ids=[f"{c}-{e}" for c, e in EDGES])
def test_no_edge_is_nmos_only(kit, op_levels, edge):
    """Every stage net of the edge switches as stated in the .op of the two patterns; a rising
    stage net can be pulled up by PMOS only (its channel devices to a supply above 0 V are all
    PMOS, the named ones), a falling one pulled down by NMOS only. Each edge has a PMOS-pulled
    stage, so no edge of these two cells is NMOS-only."""
    cell, _ = edge
    before, after, stages = EDGES[edge]
    prep, levels = op_levels[cell]
    pos_rails = {n for n, v in kit.supplies.items() if v > 0}
    gnd_rails = {n for n, v in kit.supplies.items() if v == 0}
    pmos_of_edge = set()
    lines = [f"\n{cell} {edge[1]}:"]
    (pin,) = before                       # one input pin on each of these cells
    for net, direction, pulled_by in stages:
        v0, v1 = levels[before[pin]][net], levels[after[pin]][net]
        devices = _channel_devices(kit, prep, net)
        if pulled_by == "rppd":
            assert devices == [], (net, devices)
            assert any(leaf.model == "rppd" and net in leaf.nodes for leaf in prep.leaves)
            rails = {kit.supplies[kit_pad_domain(cell, pin)]}
        else:
            # every channel device of a stage net goes straight to a rail (no series stack)
            assert all(other in pos_rails | gnd_rails for _, _, other in devices), (net, devices)
            rails = {kit.supplies[other] for _, _, other in devices if other in pos_rails}
        (rail,) = rails                   # the net swings in one domain
        low, high = (v0, v1) if direction == "rise" else (v1, v0)
        assert low < 0.1 * rail and high > 0.9 * rail, (net, direction, v0, v1)
        if pulled_by == "rppd":
            lines.append(f"  {net} {direction}: rppd from {pin}")
            continue
        ups = {(p, k) for p, k, other in devices if other in pos_rails}
        downs = {(p, k) for p, k, other in devices if other in gnd_rails}
        assert {k for _, k in ups} == {"pmos"} and {k for _, k in downs} == {"nmos"}, net
        if direction == "rise":
            assert {p for p, _ in ups} == pulled_by, net
            pmos_of_edge |= pulled_by
            lines.append(f"  {net} rise: PMOS {sorted(pulled_by)}")
        else:
            assert pulled_by is None
            lines.append(f"  {net} fall: NMOS {sorted(p for p, _ in downs)}")
    print("\n".join(lines))
    assert pmos_of_edge, f"{cell} {edge[1]} is NMOS-only"


# The NMOS-only stage: IOPadOut4mA pad fall from ngate's 50% to pad's 50%.
#
# Tolerance, reasoned before the eol run. Only xnclamp (never shifted) pulls pad down in this
# stage; ageing reaches it in two ways:
# (1) ngate's edge. ngate is pulled up by xngate_levelup.xp_lvld_n_inv. By the alpha-power law
#     (alpha = 1.3 for these thick-oxide devices) its drive falls by about
#     alpha * dVth / (|Vgs| - |Vth0|), dVth, |Vgs| and |Vth0| from the eol netlist's own duty run,
#     so ngate's rise transition grows by at most that fraction. A stage whose output (pad,
#     ~1.3 ns and more) is much slower than its input moves with its input transition by at most
#     half of it (the NMOS reaches full drive within the input ramp): tol_1 = 0.5 * that fraction
#     * ngate's fresh 10-90% time.
# (2) the PMOS clamp's turn-off overlap. xpclamp conducts against xnclamp until pgate reaches
#     iovdd - |Vth|. At eol pgate rises later (xpgate_levelup.xp_lvld_n_inv is shifted as its ngate
#     twin is) but the clamp's own |Vth| is higher by ~0.12 V, so it turns off at a lower pgate:
#     the two move the overlap in opposite directions, and the clamp's current near its threshold
#     is small against the NMOS's. Allowance: 0.5% of the fresh stage delay.
# tol = tol_1 + 0.005 * stage_fresh. A shift put on the NMOS clamp by mistake (~0.12 V on
# Vgs - Vth ~ 2.7 V: about 6% on the stage) would exceed it at the 1 pF point.
ALPHA = 1.3
DRIVER = "xgatelu.xngate_levelup.xp_lvld_n_inv"
OVERLAP_ALLOWANCE = 0.005


@pytest.mark.parametrize("point", POINTS[OUT4])
def test_out4ma_nmos_stage_moves_less_than_tolerance(runs, point):
    fresh, eol = runs[(OUT4, "fresh400")]["ngate"][point], runs[(OUT4, "eol")]["ngate"][point]
    shifted = runs[(OUT4, "eol")]["shifted"]
    drv = {d.path: d for d in shifted.duties}[DRIVER]
    growth = ALPHA * shifted.shifts_v[DRIVER] / (drv.stress_vgs_v - drv.vth0_v)
    stage_fresh = fresh["pad_50"] - fresh["ngate_50"]
    stage_eol = eol["pad_50"] - eol["ngate_50"]
    tol = 0.5 * growth * fresh["ngate_tr"] + OVERLAP_ALLOWANCE * stage_fresh
    change = stage_eol - stage_fresh
    up_fresh = fresh["ngate_50"] - fresh["c2p_50"]
    up_eol = eol["ngate_50"] - eol["c2p_50"]
    print(f"\n{OUT4} pad fall, slew {point[0]} ns load {point[1]} pF, 400 K:"
          f"\n  c2p 50% -> ngate 50% (PMOS-driven): {up_fresh / 1e-12:.2f} -> "
          f"{up_eol / 1e-12:.2f} ps"
          f"\n  ngate 10-90%: {fresh['ngate_tr'] / 1e-12:.2f} -> {eol['ngate_tr'] / 1e-12:.2f} ps;"
          f" pgate 10-90%: {fresh['pgate_tr'] / 1e-12:.2f} -> {eol['pgate_tr'] / 1e-12:.2f} ps"
          f"\n  ngate 50% -> pgate 50%: {(fresh['pgate_50'] - fresh['ngate_50']) / 1e-12:.2f} -> "
          f"{(eol['pgate_50'] - eol['ngate_50']) / 1e-12:.2f} ps"
          f"\n  NMOS stage ngate 50% -> pad 50%: {stage_fresh / 1e-12:.2f} -> "
          f"{stage_eol / 1e-12:.2f} ps, change {change / 1e-12:+.2f} ps "
          f"({change / stage_fresh * 100:+.3f}%), tolerance {tol / 1e-12:.2f} ps "
          f"(driver growth {growth * 100:.1f}%)")
    assert stage_fresh > 0
    assert abs(change) < tol


# The two three-state cells: sg13g2_IOPadTriOut16mA and sg13g2_IOPadInOut30mA (sg13g2_GateDecode:
# ngate = LevelUp(nor2(c2p, en_n)), pgate = LevelUp(nand2(c2p, en)), each sg13g2_LevelUp), at eol
# against fresh400 as above, through characterise.write_netlist and characterise.sweep.
#
# PMOS-driven pad rises: the combinational c2p -> pad rise (pgate falls through the LevelUp, whose
# lvld_n is pulled up by xpgate_levelup.xp_lvld_n; pad pulled up by the PMOS clamp xpclamp) and the
# three_state_enable rise with c2p = 1 (the same chain from nand2 on, started by c2p_en).
#
# The NMOS-only stage of these cells is the three_state_enable fall (c2p = 0), ngate's 50% to
# pad's 50%: pgate stays at iovdd through the edge (nand2(0, en) = 1), so the PMOS clamp is off
# and xnclamp alone pulls the pad down. The combinational pad fall is not NMOS-only here: pgate
# rises late behind the large P8N8D / P15N15D clamp gates, so the PMOS clamp still conducts when
# the pad crosses 50% and its shifted turn-off moves that stage
# (test_three_state_cells_combinational_pad_fall_is_not_nmos_only).
TRI16 = "sg13g2_IOPadTriOut16mA"
INOUT30 = "sg13g2_IOPadInOut30mA"
TS_CELLS = (TRI16, INOUT30)
TS_POINTS = [(0.02, 1.0), (1.26, 7.0)]          # (slew ns, load pF): kit grid points, small and large
TS_DRIVER = "xgatedec.xngate_levelup.xp_lvld_n_inv"   # pulls ngate up
PS = 1e-12


def _arc(pad, timing_type):
    (arc,) = [a for a in pad.arcs if a["pin"] == "pad" and a["timing_type"] == timing_type]
    return arc


def _with_gates(render):
    """spice.render, with a second wrdata after the point decks' own (g_<wave>: related pin, pad,
    ngate and pgate). The product's wave file and its measurement are unchanged; the gate nets
    come from the same transient at no cost."""
    def wrapped(template, **values):
        text = render(template, **values)
        if template in ("three_state_point.sp", "delay_slew_point.sp"):
            plain = f"wrdata {values['wave']} v({values['related_pin']}) v({values['pin']})"
            (line,) = [x for x in text.splitlines() if x.startswith(plain)]
            text = text.replace(line, f"{line}\nwrdata g_{values['wave']} "
                                f"v({values['related_pin']}) v({values['pin']}) "
                                "v(xdut.ngate) v(xdut.pgate)")
        return text
    return wrapped


def _op_stepping(run, refused: list):
    """spice.run accepting a singular matrix at a transient's operating point that gmin stepping
    solves (as it does for operating-point decks). The lines for which spice.run as the product
    calls it (op_stepping False) raises SpiceError, spice.failure_lines of ngspice's output and
    of its messages, are appended to `refused`."""
    def wrapped(kit, folder, deck_text, deck_name="deck.sp", op_stepping=False, on_line=None):
        res = run(kit, folder, deck_text, deck_name, op_stepping=True, on_line=on_line)
        messages = (folder / "run.log").read_text().split("\n* ngspice messages:\n", 1)[1]
        refused.extend(spice.failure_lines(messages) + spice.failure_lines(res.log))
        return res
    return wrapped


@pytest.fixture(scope="module")
def ts_th(kit):
    return characterise.thresholds(header.read_header(kit.liberty_ref, list(TS_CELLS)))


@pytest.fixture(scope="module")
def ts_runs(kit, ts_th, tmp_path_factory):
    """Per (cell, corner): the combinational and three_state_enable tables at TS_POINTS, the
    enable fall's gate crossings, the Shifted and the netlist."""
    base = tmp_path_factory.mktemp("invariants_three_state")
    age = load_agepoint()
    corners = {"fresh400": Corner("fresh400", 400.0, 0.0), "eol": age.corner("eol")}
    pts = [characterise.Point(s, c) for s, c in TS_POINTS]
    out = {}
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(characterise, "BUILD", base / "build")
        mp.setattr(spice, "render", _with_gates(spice.render))
        for cell in TS_CELLS:
            pad = kitmod.load_pad(KIT, cell)
            for name, corner in corners.items():
                nl, prep, shifted = characterise.write_netlist(kit, pad, age, corner)
                assert nl.is_relative_to(base)
                comb = characterise.sweep(kit, pad, _arc(pad, "combinational"), prep, nl, corner,
                                          ts_th, pts, base / f"comb_{cell}_{name}")
                folder = base / f"enable_{cell}_{name}"
                refused: list[str] = []
                with pytest.MonkeyPatch.context() as mp_run:
                    mp_run.setattr(spice, "run", _op_stepping(spice.run, refused))
                    enable = characterise.sweep(kit, pad, _arc(pad, "three_state_enable"), prep,
                                                nl, corner, ts_th, pts, folder)
                print(f"\n{cell} {name}: ngspice user time combinational "
                      f"{comb.pop('_cost')['user_s']:.1f} s, three_state_enable "
                      f"{enable.pop('_cost')['user_s']:.1f} s")
                out[(cell, name)] = {"combinational": comb, "three_state_enable": enable,
                                     "fall_stage": _enable_fall_stage(folder, ts_th),
                                     "comb_fall": _comb_fall_gates(pad, base / f"comb_{cell}_{name}",
                                                                   ts_th),
                                     "enable_refused": refused,
                                     "shifted": shifted, "prep": prep, "netlist": nl}
                if refused:
                    print(f"\n{cell} {name} three_state_enable: accepted after gmin stepping: "
                          f"{refused[0]} ({len(refused)} lines)")
    for cell in TS_CELLS:
        assert all(v == 0.0 for v in out[(cell, "fresh400")]["shifted"].shifts_v.values())
        assert all(v > 0.0 for v in out[(cell, "eol")]["shifted"].shifts_v.values())
    return out


def _enable_fall_stage(folder, th):
    """Enable fall (c2p = 0, wave g_p<k>l.txt of sweep_three_state) per point: c2p_en 50%, ngate
    50% and 10-90% time, pad 50%, and pgate's lowest value over the transient."""
    v_in, v_out = 1.2, 3.3
    out = {}
    for k, (slew, load) in enumerate(TS_POINTS):
        t, ve, vp, vn, vg = measure.read_wrdata(folder / f"g_p{k}l.txt", 5)
        after = characterise.ENABLE_TD_NS * NS
        what = f"{folder.name} slew {slew} load {load} enable fall"
        n10 = measure.crossing(t, vn, 0.1 * v_out, True, after, what + " ngate 10%")
        out[(slew, load)] = {
            "en_50": measure.crossing(t, ve, 0.5 * v_in, True, after, what + " c2p_en"),
            "ngate_50": measure.crossing(t, vn, 0.5 * v_out, True, after, what + " ngate 50%"),
            "pad_50": measure.crossing(t, vp, 0.5 * v_out, False, after, what + " pad 50%"),
            "ngate_tr": measure.crossing(t, vn, 0.9 * v_out, True, n10, what + " ngate 90%") - n10,
            "pgate_min": float(vg.min()),
        }
    return out


def _comb_fall_gates(pad, folder, th):
    """Combinational pad fall per point (wave g_p<k>.txt of sweep, the fall edge after td + half
    as sweep() times it): pad 50% and pgate 50%."""
    arc = _arc(pad, "combinational")
    out = {}
    for k, (slew, load) in enumerate(TS_POINTS):
        half = (measure.ramp_time(slew, th) + arc["settle_base_ns"]
                + arc["settle_ns_per_pf"] * load)
        after = (0.5 + half) * NS
        t, _, vp, _, vg = measure.read_wrdata(folder / f"g_p{k}.txt", 5)
        what = f"{folder.name} slew {slew} load {load} pad fall"
        out[(slew, load)] = {
            "pad_50": measure.crossing(t, vp, 1.65, False, after, what + " pad 50%"),
            "pgate_50": measure.crossing(t, vg, 1.65, True, after, what + " pgate 50%")}
    return out


@pytest.mark.parametrize("cell", TS_CELLS)
def test_three_state_cells_combinational_pad_fall_is_not_nmos_only(ts_runs, cell):
    """At slew 0.02 ns, 1 pF (fresh400) pgate crosses 50% after the pad has (measured 169 ps
    after on TriOut16mA, 668 ps on InOut30mA): the PMOS clamp is still on in the last stage of
    the combinational pad fall, so that stage is not the NMOS-only one."""
    got = ts_runs[(cell, "fresh400")]["comb_fall"][TS_POINTS[0]]
    lag = got["pgate_50"] - got["pad_50"]
    print(f"\n{cell} c2p->pad fall, slew {TS_POINTS[0][0]} ns load {TS_POINTS[0][1]} pF, "
          f"fresh400: pgate 50% {lag / PS:+.2f} ps after pad 50%")
    assert lag > 50 * PS


def _ts_changes(ts_runs, cell, arc, pt):
    a = ts_runs[(cell, "fresh400")][arc][pt]
    b = ts_runs[(cell, "eol")][arc][pt]
    print(f"\n{cell} {arc} eol against fresh400 (400 K), slew {pt[0]} ns load {pt[1]} pF:\n  "
          + "\n  ".join(f"{n} {a[n] * 1e3:.2f} -> {b[n] * 1e3:.2f} ps "
                        f"({(b[n] - a[n]) / abs(a[n]) * 100:+.2f}%)" for n in TABLES))
    return a, b


@pytest.mark.parametrize("point", TS_POINTS)
@pytest.mark.parametrize("arc", ["combinational", "three_state_enable"])
@pytest.mark.parametrize("cell", TS_CELLS)
def test_three_state_cells_pad_rise_not_faster_at_eol(ts_runs, cell, arc, point):
    """The pad rise of c2p -> pad and of c2p_en -> pad three_state_enable (c2p = 1) is pulled up
    by the PMOS clamp after PMOS-pulled LevelUp stages: cell_rise and rise_transition do not fall
    at eol."""
    a, b = _ts_changes(ts_runs, cell, arc, point)
    for name in ("cell_rise", "rise_transition"):
        assert b[name] >= a[name], (cell, arc, name, point, a[name], b[name])


# Tolerance of the enable fall's NMOS-only stage, reasoned before the eol run. Only xnclamp
# (never shifted) pulls the pad down, with pgate held at iovdd; ageing reaches the stage through
# ngate's edge alone, pulled up by xgatedec.xngate_levelup.xp_lvld_n_inv (shifted). If ngate's
# edge is the fresh one stretched in time by (1 + r) about its 50% point, the pad crosses 50% no
# later than it would if the pad's capacitance were stretched too, when the whole stage would
# scale by (1 + r), and no earlier than fresh: 0 <= change <= r * stage. r is taken from ngate's
# 10-90% times (eol / fresh - 1; the alpha-power estimate alpha * dVth / (|Vgs| - |Vth0|) is
# printed beside it); 0.5% of the fresh stage is left for ngate's shape, which is not a pure
# stretch, and for the rest of the pad's load (its diodes and, on InOut30mA, the input stage,
# whose PMOS are shifted). tol = (r + 0.005) * stage_fresh. A shift put on xnclamp by mistake
# (about 0.12 V on Vgs - Vth of about 2.7 V: some 6% of the stage) would exceed it.
TS_ALLOWANCE = 0.005
PCLAMP = "xpclamp.xclamp_g0_r0"


@pytest.mark.parametrize("point", TS_POINTS)
@pytest.mark.parametrize("cell", TS_CELLS)
def test_three_state_enable_fall_nmos_stage_moves_less_than_tolerance(ts_runs, cell, point):
    fresh = ts_runs[(cell, "fresh400")]["fall_stage"][point]
    eol = ts_runs[(cell, "eol")]["fall_stage"][point]
    shifted = ts_runs[(cell, "eol")]["shifted"]
    duties = {d.path: d for d in shifted.duties}
    drv = duties[TS_DRIVER]
    estimate = ALPHA * shifted.shifts_v[TS_DRIVER] / (drv.stress_vgs_v - drv.vth0_v)
    r = eol["ngate_tr"] / fresh["ngate_tr"] - 1
    stage_fresh = fresh["pad_50"] - fresh["ngate_50"]
    stage_eol = eol["pad_50"] - eol["ngate_50"]
    tol = (r + TS_ALLOWANCE) * stage_fresh
    change = stage_eol - stage_fresh
    print(f"\n{cell} c2p_en->pad enable fall (c2p = 0), slew {point[0]} ns load {point[1]} pF, "
          f"400 K:"
          f"\n  c2p_en 50% -> ngate 50% (PMOS-driven): "
          f"{(fresh['ngate_50'] - fresh['en_50']) / PS:.2f} -> "
          f"{(eol['ngate_50'] - eol['en_50']) / PS:.2f} ps"
          f"\n  ngate 10-90%: {fresh['ngate_tr'] / PS:.2f} -> {eol['ngate_tr'] / PS:.2f} ps "
          f"(r {r * 100:+.2f}%, alpha-power estimate {estimate * 100:.1f}%);"
          f" pgate lowest {fresh['pgate_min']:.4f} / {eol['pgate_min']:.4f} V"
          f"\n  NMOS stage ngate 50% -> pad 50%: {stage_fresh / PS:.2f} -> {stage_eol / PS:.2f} ps,"
          f" change {change / PS:+.2f} ps ({change / stage_fresh * 100:+.3f}%), tolerance "
          f"{tol / PS:.2f} ps")
    # the PMOS clamp stays off: pgate dips by the pad's coupling only, its |Vgs| below half
    # its |Vth0| (measured dips up to 0.23 V against 0.58 V)
    for run in (fresh, eol):
        assert 3.3 - run["pgate_min"] < 0.5 * duties[PCLAMP].vth0_v, run["pgate_min"]
    assert stage_fresh > 0
    assert 0 <= r <= estimate                       # ngate is PMOS-driven: slower, not faster
    assert abs(change) < tol


def test_three_state_enable_sweeps_run_clean_at_eol(ts_runs):
    """At eol (400 K, shifted) no three_state_enable run needs gmin stepping, nor InOut30mA's
    at fresh400: the listed miss below is TriOut16mA's fresh netlist at 400 K only."""
    for key in ((TRI16, "eol"), (INOUT30, "eol"), (INOUT30, "fresh400")):
        assert ts_runs[key]["enable_refused"] == [], key


def test_tri16_enable_sweep_runs_at_fresh400(ts_runs):
    """The fixture ran characterise.sweep of this arc with spice.run's op_stepping and kept the
    lines for which spice.run as the product calls it raises SpiceError (spice.failure_lines of
    ngspice's output and messages): there are none. (A direct characterise.sweep call
    raises SpiceError on the first of them; it is not repeated here for CPU.) With a max step
    of a two-thousandth of the stop time (before the step study) the operating point of each
    c2p = 1 transient met a singular matrix at n.xdut.xgatedec.xngate_levelup.xp_lvld_n_inv
    that dynamic gmin stepping then solved, which spice.run refuses in transients; with the
    study's count for the class (kits/ihp-sg13g2.toml) it meets none."""
    assert ts_runs[(TRI16, "fresh400")]["enable_refused"] == []

"""The two adaptations of the ihp-sg13g2 netlist (netlist.ADAPTATIONS, architecture section 5),
each measured against the kit as shipped.

antenna_tt0: the kit's dantenna / dpantenna (from the kit's diodes.lib through
`.lib cornerDIO.lib dio_tt`) and our generated copies (netlist.antenna_definitions) side by side
in one ngspice deck: DC current over -3.6..+0.3 V (.dc, forward = anode positive) and the
small-signal capacitance at 0..3.6 V reverse bias (.ac at 1 MHz, C = Im(I) / (2 pi f V)), at
25 C and at the stress temperature 400 K (126.85 C).

rppd_bulk: sg13g2_IOPadIn pad -> p2c with the tie of sub! to iovss (netlist.prepare as it is)
and without it (sub! back to a floating local node).
"""

import copy
from pathlib import Path

import pytest

from duty_drift import characterise, header, kit as kitmod, measure, netlist, spice
from duty_drift.agepoint import Corner
from duty_drift.spice import SpiceError

pytestmark = pytest.mark.ngspice

KIT = "ihp-sg13g2"
FREQ_HZ = 1e6
AC_V = 1.0
REVERSE_BIASES_V = [0.5 * k for k in range(8)] + [3.6]      # 0, 0.5, ..., 3.5, 3.6
TEMPS_C = (25.0, 126.85)
# size of XDGATE in sg13g2_Clamp_N2N2D (dantenna); the same size for dpantenna
SIZE = "l=0.64u w=0.48u"
REL_LIMIT = 1e-6
# DC relative change is taken against max(|I_kit|, 1e-18 A): the sweep passes through (or next
# to) 0 V where both currents are near zero, and a zero crossing must not be divided by zero.
I_FLOOR_A = 1e-18


@pytest.fixture(scope="module")
def kit():
    return kitmod.load_kit(KIT)


def antenna_deck(kit, temp_c: float) -> str:
    """Kit subckt and generated copy of each antenna diode on one source, through zero-volt
    ammeters; an .ac per reverse bias, then a .dc sweep written with wrdata."""
    copies = netlist.antenna_definitions(Path(kit.diode_models).read_text())
    loop = ["set numdgt=15"]
    for k, vr in enumerate(REVERSE_BIASES_V):
        loop += [f"alter vd dc = {-vr:g}",
                 f"ac lin 1 {FREQ_HZ:g} {FREQ_HZ:g}"]
        for dev in ("n", "p"):
            for side in ("kit", "own"):
                # C = Im(I) / (2 pi f V), V = 1 (the source's ac magnitude); i(vm_*) flows into
                # the anode, so a capacitance comes out positive
                loop.append(f"let c_{dev}{side}_{k} = imag(i(vm_{dev}{side})) "
                            f"/ (2 * pi * {FREQ_HZ:g} * {AC_V:g})")
                loop.append(f"print c_{dev}{side}_{k}")
        loop.append("destroy all")
    loop += ["dc vd -3.6 0.3 0.05",
             "wrdata dc.txt i(vm_nkit) i(vm_nown) i(vm_pkit) i(vm_pown)"]
    return f"""* antenna_tt0 against the kit's antenna diodes, {temp_c:g} C
.lib {Path(kit.model_dir) / 'cornerDIO.lib'} dio_tt
{copies}
.temp {temp_c:g}
.option {kit.spice_options}
* one source, the anode of every diode; each diode's current through its own ammeter
vd a 0 dc 0 ac {AC_V:g}
vm_nkit a a_nkit 0
vm_nown a a_nown 0
vm_pkit a a_pkit 0
vm_pown a a_pown 0
x_nkit a_nkit 0 dantenna {SIZE}
x_nown a_nown 0 dantenna_tt0 {SIZE}
x_pkit a_pkit 0 dpantenna {SIZE}
x_pown a_pown 0 dpantenna_tt0 {SIZE}
.control
set wr_singlescale
set wr_vecnames
{chr(10).join(loop)}
echo DONE
.endc
.end
"""


@pytest.fixture(scope="module")
def antenna(kit, tmp_path_factory):
    """Per temperature: DC (v, I per diode) and C per reverse bias per diode."""
    out = {}
    for temp_c in TEMPS_C:
        folder = tmp_path_factory.mktemp(f"antenna_{temp_c:g}")
        res = spice.run(kit, folder, antenna_deck(kit, temp_c), "antenna.sp")
        vals = spice.printed_values(res.log)
        v, i_nkit, i_nown, i_pkit, i_pown = measure.read_wrdata(folder / "dc.txt", 5)
        assert len(v) == 79 and v[0] == pytest.approx(-3.6) and v[-1] == pytest.approx(0.3)
        cap = {}
        for dev in ("n", "p"):
            cap[dev] = [(vr, vals[f"c_{dev}kit_{k}"], vals[f"c_{dev}own_{k}"])
                        for k, vr in enumerate(REVERSE_BIASES_V)]
        out[temp_c] = {"dc": {"n": (v, i_nkit, i_nown), "p": (v, i_pkit, i_pown)},
                       "cap": cap, "user_s": res.user_s, "wall_s": res.wall_s}
    return out


DEVICES = {"n": "dantenna", "p": "dpantenna"}


@pytest.mark.parametrize("temp_c", TEMPS_C)
@pytest.mark.parametrize("dev", ["n", "p"])
def test_antenna_tt0_dc_current_unchanged(antenna, dev, temp_c):
    v, i_kit, i_own = antenna[temp_c]["dc"][dev]
    rel = abs(i_own - i_kit) / (abs(i_kit).clip(min=I_FLOOR_A))
    k = int(rel.argmax())
    print(f"\n{DEVICES[dev]} {temp_c:g} C: largest DC relative change {rel[k]:.3g} at "
          f"{v[k]:+.2f} V (I_kit {i_kit[k]:.4g} A)")
    assert i_kit[-1] > 0 and i_kit[0] < 0        # forward at +0.3 V, reverse at -3.6 V
    assert rel.max() <= REL_LIMIT


def _cap_changes(antenna, dev, temp_c):
    rows = antenna[temp_c]["cap"][dev]
    lines = [f"\n{DEVICES[dev]} {temp_c:g} C: Vr [V], C_kit [F], C_tt0 [F], relative change"]
    rels = []
    for vr, c_kit, c_own in rows:
        assert c_kit > 0 and c_own > 0
        rel = abs(c_own - c_kit) / c_kit
        rels.append(rel)
        lines.append(f"  {vr:4.1f}  {c_kit:.6e}  {c_own:.6e}  {rel:.3g}")
    print("\n".join(lines))
    return rels


@pytest.mark.parametrize("temp_c", TEMPS_C)
def test_antenna_tt0_reverse_capacitance_unchanged_dpantenna(antenna, temp_c):
    assert max(_cap_changes(antenna, "p", temp_c)) <= REL_LIMIT


@pytest.mark.xfail(strict=True, reason=(
    "measured: the kit's dantenna (tt = 700.9 ns) has more small-signal capacitance than "
    "dantenna_tt0 at every reverse bias: 0.43% more at 0 V and 2.57x at 3.6 V (25 C), 0.48% "
    "and 7.27x (126.85 C); the difference is tt * dI/dV of the reverse (soft "
    "breakdown, nbv = 48.9) current, which ngspice puts into the diffusion capacitance, so "
    "ADAPTATIONS' claim 'unchanged within 1e-6' holds for dpantenna only"))
@pytest.mark.parametrize("temp_c", TEMPS_C)
def test_antenna_tt0_reverse_capacitance_unchanged_dantenna(antenna, temp_c):
    assert max(_cap_changes(antenna, "n", temp_c)) <= REL_LIMIT


def test_antenna_capacitance_is_junction_sized(antenna):
    # sanity range only: cj0 * area + cj * perimeter of the copy's cards at 0 V, by hand:
    # 9.371e-16 F/um2 * 0.3072 um2 + 1.821e-17 F * (0.64 + 0.48)/0.5 = 2.879e-16 + 4.08e-17
    # = 3.29e-16 F
    _, c_kit, c_own = antenna[25.0]["cap"]["n"][0]
    assert c_own == pytest.approx(3.29e-16, rel=0.02, abs=0)
    # and the capacitance falls with reverse bias (junction), on the copy
    caps = [c for _, _, c in antenna[25.0]["cap"]["n"]]
    assert all(b < a for a, b in zip(caps, caps[1:]))


# rppd_bulk

CELL_IN = "sg13g2_IOPadIn"
RPPD_PATH = "xleveldown.xsecondprot.xr"
FLOATING_SUB = "xleveldown.xsecondprot.sub!"   # the kit's local node, as flattening names it
POINT = characterise.Point(0.12, 0.024)         # slew 0.12 ns, 0.024 pF
DELAY_LIMIT = 0.01


@pytest.fixture(scope="module")
def pad_in():
    return kitmod.load_pad(KIT, CELL_IN)


@pytest.fixture(scope="module")
def thresholds(kit):
    return characterise.thresholds(header.read_header(kit.liberty_ref, [CELL_IN]))


@pytest.fixture(scope="module")
def prepared(kit):
    tied = netlist.prepare(kit, CELL_IN)
    assert "rppd_bulk" in tied.adaptations
    untied = copy.deepcopy(tied)
    rppd = [leaf for leaf in untied.leaves if leaf.model == "rppd"]
    assert [leaf.path for leaf in rppd] == [RPPD_PATH]
    assert rppd[0].nodes[2] == kit.substrate == "iovss"     # the tie, as prepare makes it
    rppd[0].nodes[2] = FLOATING_SUB
    untied.adaptations = [a for a in untied.adaptations if a != "rppd_bulk"]
    return {"tied": tied, "untied": untied}


def _netlist_file(prep, folder: Path, name: str) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(netlist.render(prep, {}, [f"{CELL_IN}, rppd bulk {name}, test netlist"]))
    return path


def _sweep(kit, pad, prep, nl, temp_k, th, folder):
    return characterise.sweep(kit, pad, pad.arcs[0], prep, nl, Corner("t", temp_k, 0.0), th,
                              [POINT], folder)[(POINT.slew, POINT.load)]


def _run_accepting_transient_op(real_run):
    """spice.run that lets a run through whose only failure lines are the singular-matrix
    warnings of its operating point, when ngspice then found the point by its transient op and
    the deck reached its end; used only to measure what the untied netlist gives."""
    def run(kit, folder, deck_text, deck_name="deck.sp", op_stepping=False, on_line=None):
        try:
            return real_run(kit, folder, deck_text, deck_name, op_stepping=op_stepping,
                            on_line=on_line)
        except SpiceError as err:
            log = (folder / "run.log").read_text()
            bad = [ln for ln in log.splitlines()
                   if spice.FAILURE.search(ln) and not spice.BENIGN.search(ln)]
            rescued = "Transient op finished successfully" in log and "DONE" in log
            if rescued and all(("singular matrix" in ln or "gmin stepping failed" in ln
                                or "source stepping failed" in ln) for ln in bad):
                return spice.RunResult(folder, log, 0.0, 0.0)
            raise err
    return run


@pytest.fixture(scope="module")
def delays_25c(kit, pad_in, prepared, thresholds, tmp_path_factory):
    base = tmp_path_factory.mktemp("rppd")
    out = {}
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(characterise.spice, "run", _run_accepting_transient_op(spice.run))
        for name, prep in prepared.items():
            nl = _netlist_file(prep, base, name)
            out[name] = _sweep(kit, pad_in, prep, nl, 298.15, thresholds, base / f"{name}_25c")
    return out


@pytest.mark.xfail(strict=True, raises=SpiceError, reason=(
    "measured: the untied netlist meets 'singular matrix: check node "
    "xdut.xleveldown.xsecondprot.sub!' at 25 C as well (gmin and source stepping fail; ngspice's "
    "transient op then finds the point), so spice.run refuses it at 25 C, not only at 400 K"))
def test_rppd_bulk_untied_converges_at_25c(kit, pad_in, prepared, thresholds, tmp_path):
    nl = _netlist_file(prepared["untied"], tmp_path, "untied")
    _sweep(kit, pad_in, prepared["untied"], nl, 298.15, thresholds, tmp_path / "untied_25c")


def test_rppd_bulk_tied_converges_at_25c_and_400k(kit, pad_in, prepared, thresholds, tmp_path):
    nl = _netlist_file(prepared["tied"], tmp_path, "tied")
    for temp_k in (298.15, 400.0):
        vals = _sweep(kit, pad_in, prepared["tied"], nl, temp_k, thresholds,
                      tmp_path / f"tied_{temp_k:g}")
        assert vals["cell_rise"] > 0 and vals["cell_fall"] > 0


@pytest.mark.parametrize("table", ["cell_rise", "cell_fall"])
def test_rppd_bulk_tie_changes_delay_under_1pct(delays_25c, table):
    tied, untied = delays_25c["tied"][table], delays_25c["untied"][table]
    change = (tied - untied) / untied
    print(f"\n{CELL_IN} pad->p2c 25 C slew {POINT.slew} ns load {POINT.load} pF {table}: "
          f"tied {tied * 1e3:.3f} ps, untied {untied * 1e3:.3f} ps, change {change * 100:+.3f}%")
    assert abs(change) <= DELAY_LIMIT


def test_rppd_bulk_untied_fails_at_400k(kit, pad_in, prepared, thresholds, tmp_path):
    nl = _netlist_file(prepared["untied"], tmp_path, "untied")
    with pytest.raises(SpiceError, match="singular matrix.*sub!"):
        _sweep(kit, pad_in, prepared["untied"], nl, 400.0, thresholds, tmp_path / "untied_400")


TT_DAREA_S = 7.009e-7    # tt of the kit's darea and dperim cards (diodes.lib), the one difference


@pytest.mark.parametrize("temp_c", TEMPS_C)
def test_antenna_tt0_dantenna_difference_is_tt_times_reverse_conductance(antenna, temp_c):
    """What the dantenna miss above is: C_kit - C_tt0 = tt * dI/dV, dI/dV from the same run's DC
    sweep (central difference on its 50 mV steps), within 5% at 0.5..3.5 V reverse."""
    v, i_kit, _ = antenna[temp_c]["dc"]["n"]
    for vr, c_kit, c_own in antenna[temp_c]["cap"]["n"]:
        if not 0.4 < vr < 3.55:
            continue
        j = int(abs(v + vr).argmin())
        assert abs(v[j] + vr) < 1e-9
        g = (i_kit[j + 1] - i_kit[j - 1]) / (v[j + 1] - v[j - 1])
        assert c_kit - c_own == pytest.approx(TT_DAREA_S * g, rel=0.05, abs=0)

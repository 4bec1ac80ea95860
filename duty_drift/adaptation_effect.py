"""Effect of the sky130 adaptation esd_nfet_bin on one arc (architecture section 5; the row
esd_nfet_bin of duty_drift.netlist.ADAPTATIONS).

The kit's sky130_fd_pr__esd_nfet_g5v0d10v5 instances of sky130_fd_io__top_gpiov2 (w=5.4 l=0.6)
fall in no model bin of the combined models, so netlist.prepare writes them with w=17.5 and m
scaled to the same total width. The original form cannot be simulated; its effect is bounded by
three netlists of the project's own preparation (netlist.prepare, netlist.render, no shifts):

  (a) adapted    the netlist as the project writes it;
  (b) removed    the adapted instances left out: an upper bound of the device's whole effect;
  (c) w<ALTERNATE_W_UM>  the same total width in another form that lies in a bin (w=35, m =
                 the kit's w * m / 35), to show that the result does not hang on the form.

Each variant is one ngspice session of characterise.sweep at one point (PAD -> IN, slew 4.17 ns,
load 0.0834196 pF, corner ref), two sessions side by side, each on one thread. The report
(reports/adaptation-effect-sky130.md) gives the four values of each variant, the difference of
(b) and (c) against (a) in ps and %, and ngspice's user and wall seconds; a variant that fails
is reported with its error line and no value.

    python -m duty_drift.adaptation_effect
"""
from __future__ import annotations

import dataclasses
import hashlib
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import atomic, characterise, header, measure, netlist, spice, stepstudy
from .agepoint import load_agepoint
from .kit import ROOT, Kit, load_kit, load_pad

KIT = "sky130"
CELL = "sky130_fd_io__top_gpiov2"
RELATED_PIN, PIN = "PAD", "IN"
SLEW_NS = 4.17            # index_1, 20/80% as the kit's Liberty states its slews
LOAD_PF = 0.0834196
CORNER = "ref"
ADAPTATION = "esd_nfet_bin"
ALTERNATE_W_UM = 35.0     # variant (c): another width inside the device's bin
SESSIONS = 2              # ngspice sessions side by side
COMMAND = "python -m duty_drift.adaptation_effect"
REPORT = ROOT / "reports" / "adaptation-effect-sky130.md"
TABLES = characterise.TABLES


class EffectError(Exception):
    pass


@dataclass(frozen=True)
class AdaptedInstance:
    """An instance that esd_nfet_bin rewrites, with the kit's own w, l (um) and m."""
    path: str             # as the prepared netlist writes it
    kit_w_um: float
    kit_l_um: float
    kit_m: float

    @property
    def total_w_um(self) -> float:
        return self.kit_w_um * self.kit_m


@dataclass
class Variant:
    name: str             # folder name: adapted, removed, w35
    label: str            # (a), (b), (c)
    what: str             # one line: what the netlist holds in place of the kit's instances
    prep: netlist.Prepared
    forms: dict[str, str]  # per adapted instance: its parameters as written, or "left out"


def _wlm_um(params: str, scale: float) -> tuple[float, float, float]:
    return (netlist._param(params, "w") * scale * 1e6, netlist._param(params, "l") * scale * 1e6,
            netlist._param(params, "m", 1.0))


def adapted_instances(kit: Kit, prep: netlist.Prepared) -> list[AdaptedInstance]:
    """The instances that esd_nfet_bin rewrote: the kit's netlist.ESD_NFET instances of the cell
    that lie in no model bin (read from the kit's cell SPICE), each found by the model name
    among prep.leaves and written as the adaptation writes it (w = netlist.ESD_NFET_W_UM, the
    kit's total width). A missing one, or one written otherwise, is an error."""
    if ADAPTATION not in prep.adaptations:
        raise EffectError(f"{prep.cell}: the prepared netlist names no adaptation {ADAPTATION} "
                          f"(it names {prep.adaptations or 'none'})")
    scale = netlist.model_scale(kit)
    bins = netlist.model_bins(kit, netlist.ESD_NFET)
    kit_leaves = netlist.flatten(netlist.parse_subckts(Path(kit.cell_spice).read_text()),
                                 prep.cell)
    expected = {}
    for leaf in kit_leaves:
        if leaf.model != netlist.ESD_NFET:
            continue
        w, l_, m = _wlm_um(leaf.params, scale)
        if not netlist.in_a_bin(bins, l_ * 1e-6, w * 1e-6):
            expected[netlist.spice_name(leaf.path)] = AdaptedInstance(
                netlist.spice_name(leaf.path), w, l_, m)
    if not expected:
        raise EffectError(f"{prep.cell}: the kit's netlist has no {netlist.ESD_NFET} instance "
                          "outside the model bins, nothing for esd_nfet_bin to rewrite")
    found = {leaf.path: leaf for leaf in prep.leaves if leaf.model == netlist.ESD_NFET}
    missing = sorted(set(expected) - set(found))
    if missing:
        raise EffectError(f"{prep.cell}: adapted instance(s) {missing} of {netlist.ESD_NFET} "
                          "are not in the prepared netlist")
    for path, inst in expected.items():
        w, l_, m = _wlm_um(found[path].params, scale)
        if (abs(w - netlist.ESD_NFET_W_UM) > 1e-9 or abs(l_ - inst.kit_l_um) > 1e-9
                or abs(w * m - inst.total_w_um) > 1e-6 * inst.total_w_um):
            raise EffectError(f"{path}: written w={w:g} l={l_:g} m={m:g}, not as esd_nfet_bin "
                              f"writes the kit's w={inst.kit_w_um:g} l={inst.kit_l_um:g} "
                              f"m={inst.kit_m:g}")
    return [expected[leaf.path] for leaf in prep.leaves if leaf.path in expected]


def alternate_params(kit: Kit, params: str, inst: AdaptedInstance, w_um: float) -> str:
    """params with w = w_um and m = the kit's total width / w_um; w_um must lie in a bin."""
    scale = netlist.model_scale(kit)
    bins = netlist.model_bins(kit, netlist.ESD_NFET)
    if not netlist.in_a_bin(bins, inst.kit_l_um * 1e-6, w_um * 1e-6):
        raise EffectError(f"{inst.path}: w={w_um:g} um l={inst.kit_l_um:g} um lies in no model "
                          f"bin of {netlist.ESD_NFET} ({_bins_text(bins)})")
    params = netlist._set_param(params, "w", f"{w_um * 1e-6 / scale:g}")
    return netlist._set_param(params, "m", f"{inst.total_w_um / w_um:.9g}")


def build_variants(kit: Kit, prep: netlist.Prepared) -> list[Variant]:
    """Variants (a), (b), (c) of the prepared netlist; prep itself is not changed."""
    if ALTERNATE_W_UM == netlist.ESD_NFET_W_UM:
        raise EffectError(f"variant (c) at w={ALTERNATE_W_UM:g} um is the adaptation's own form")
    adapted = adapted_instances(kit, prep)
    by_path = {a.path: a for a in adapted}
    written = {leaf.path: leaf.params for leaf in prep.leaves if leaf.path in by_path}
    removed = dataclasses.replace(prep, leaves=[leaf for leaf in prep.leaves
                                                if leaf.path not in by_path])
    alternate = dataclasses.replace(prep, leaves=[
        dataclasses.replace(leaf, params=alternate_params(kit, leaf.params, by_path[leaf.path],
                                                          ALTERNATE_W_UM))
        if leaf.path in by_path else leaf for leaf in prep.leaves])
    alt_written = {leaf.path: leaf.params for leaf in alternate.leaves if leaf.path in by_path}
    return [
        Variant("adapted", "(a)", f"as netlist.prepare writes it: w={netlist.ESD_NFET_W_UM:g} um, "
                "m = the kit's total width / that", prep, written),
        Variant("removed", "(b)", "the adapted instances left out (the device's whole effect, "
                "an upper bound)", removed, {p: "left out" for p in by_path}),
        Variant(f"w{ALTERNATE_W_UM:g}", "(c)", f"the same total width as w={ALTERNATE_W_UM:g} um, "
                "m = the kit's total width / that", alternate, alt_written),
    ]


def _bins_text(bins) -> str:
    return "; ".join(f"l [{a * 1e6:g}, {b * 1e6:g}) um, w [{c * 1e6:g}, {d * 1e6:g}) um"
                     for a, b, c, d in bins)


def netlist_file(variant: str) -> Path:
    return characterise.BUILD / "netlists" / "_adaptation-effect" / CORNER / variant / f"{CELL}.sp"


def run_folder(variant: str) -> Path:
    return characterise.BUILD / "run" / KIT / CELL / CORNER / "adaptation-effect" / variant


def _session(job) -> dict:
    """One variant's ngspice session; a failed run or measurement comes back as its error."""
    kit, pad, arc, prep, path, corner, th, folder = job
    try:
        got = characterise.sweep(kit, pad, arc, prep, path, corner, th,
                                 [characterise.Point(SLEW_NS, LOAD_PF)], folder)
    except (spice.SpiceError, measure.MeasureError) as err:
        return {"error": f"{type(err).__name__}: {err}"}
    cost = got.pop("_cost")
    return {"values": dict(got[(SLEW_NS, LOAD_PF)]), "cost": cost}


def grid_note(kit_header, pad, arc) -> str:
    """Whether the point lies on the kit's grid of the arc, and which arcs' grids hold it."""
    i1, i2 = characterise.arc_grid(kit_header, CELL, arc["related_pin"], arc["pin"],
                                   arc["timing_type"], arc.get("when"))
    if SLEW_NS in i1 and LOAD_PF in i2:
        return (f"The point is on the kit's grid of {characterise.arc_key(arc)} (when "
                f"{arc['when']}).")
    holding = []
    for other in pad.arcs:
        o1, o2 = characterise.arc_grid(kit_header, CELL, other["related_pin"], other["pin"],
                                       other["timing_type"], other.get("when"))
        if SLEW_NS in o1 and LOAD_PF in o2:
            holding.append(characterise.arc_key(other))
    below = max((c for c in i2 if c < LOAD_PF), default=None)
    above = min((c for c in i2 if c > LOAD_PF), default=None)
    return (f"The point is not on the kit's grid of {characterise.arc_key(arc)} (when "
            f"{arc['when']}): slew {SLEW_NS:g} ns is {'on' if SLEW_NS in i1 else 'off'} its "
            f"index_1, load {LOAD_PF:g} pF is {'on' if LOAD_PF in i2 else 'off'} its index_2 "
            f"(between {below:g} and {above:g} pF). Of the pad's arcs, "
            + (f"{', '.join(holding)} hold{'s it on its' if len(holding) == 1 else ' it on their'}"
               " grid" if holding else "none holds it on its grid")
            + ". The run takes the point as given: the comparison of the variants needs no grid "
            "point.")


def run(rid: str) -> dict:
    """Write the variants' netlists, run them (SESSIONS at a time) and return what the report
    needs."""
    kit = load_kit(KIT)
    pad = load_pad(KIT, CELL)
    [arc] = [a for a in pad.arcs if (a["related_pin"], a["pin"], a["timing_type"])
             == (RELATED_PIN, PIN, "combinational")]
    corner = load_agepoint().corner(CORNER)
    kit_header = header.read_header(kit.liberty_ref, [CELL])
    th = characterise.thresholds(kit_header)
    prep = netlist.prepare(kit, CELL)
    adapted = adapted_instances(kit, prep)
    variants = build_variants(kit, prep)
    jobs, files = [], {}
    for v in variants:
        path = netlist_file(v.name)
        # Keep run ids out: the run cache keys the sessions by the netlist's bytes.
        atomic.write_text(path, netlist.render(prep=v.prep, shifts_v={}, header_lines=[
            f"{CELL}, kit {KIT}, corner {CORNER}, variant {v.label} {v.name}: generated by "
            f"duty-drift ({COMMAND}); do not edit",
            "no shifts",
            f"variant {v.label}: {v.what}"]))
        files[v.name] = path
        jobs.append((kit, pad, arc, v.prep, path, corner, th, run_folder(v.name)))
    print(f"{COMMAND}: run {rid}, {len(jobs)} ngspice sessions, {SESSIONS} at a time",
          file=sys.stderr)
    with ProcessPoolExecutor(max_workers=SESSIONS) as pool:
        done = list(pool.map(_session, jobs))
    return {
        "run_id": rid, "kit": kit, "arc": arc, "corner": corner, "th": th,
        "steps": characterise.steps_per_stop(kit, pad, arc),
        "grid_note": grid_note(kit_header, pad, arc),
        "bins": _bins_text(netlist.model_bins(kit, netlist.ESD_NFET)),
        "adapted": adapted,
        "variants": [{"name": v.name, "label": v.label, "what": v.what, "forms": v.forms,
                      "leaves": len(v.prep.leaves), "folder": run_folder(v.name),
                      "netlist_sha256": hashlib.sha256(files[v.name].read_bytes()).hexdigest()[:16],
                      **res} for v, res in zip(variants, done)],
    }


def _rel(path: Path) -> str:
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def _difference(value: float, base: float) -> str:
    ps = (value - base) * 1e3
    return f"{ps:+.3f} ps ({(value - base) / base * 100:+.3f}%)"


def report_lines(res: dict) -> list[str]:
    """The report as lines; a failed variant shows its error and no value."""
    rid = res["run_id"]
    arc = res["arc"]
    corner = res["corner"]
    th = res["th"]
    variants = res["variants"]
    base, others = variants[0], variants[1:]
    out = [f"Generated by `{COMMAND}`, run {rid}; do not edit by hand.", "",
           f"# Effect of the adaptation {ADAPTATION}: {CELL}, {RELATED_PIN} -> {PIN}", "",
           f"Kit {KIT} ({res['kit'].process}, the combined models), corner {corner.name} "
           f"({corner.temp_k - 273.15:g} C, lifetime {corner.lifetime_s:g} s: no shifts); one "
           f"point of the arc {characterise.arc_key(arc)} (when {arc['when']}): input slew "
           f"{SLEW_NS:g} ns ({th.slew_lower_pct:g}/{th.slew_upper_pct:g}%), load {LOAD_PF:g} pF. "
           f"Delays at {th.input_pct:g}% in / {th.output_pct:g}% out, transitions "
           f"{th.slew_lower_pct:g}/{th.slew_upper_pct:g}% (the kit's Liberty). One ngspice "
           f"session (one thread) a variant through characterise.sweep, {SESSIONS} side by "
           f"side, a transient max step of its stop time over {res['steps']:g} (the kit's count "
           "for the arc's class).", "",
           res["grid_note"], "",
           "## The instances and the variants", "",
           f"The combined models bin {netlist.ESD_NFET} at {res['bins']}; the kit's instances "
           "below lie in no bin, so the original form cannot be simulated (architecture "
           "section 5). Each variant is the project's prepared netlist (netlist.prepare, "
           "netlist.render with no shifts) with only these instances changed.", "",
           "| instance | the kit's form | total width | " + " | ".join(
               f"{v['label']} {v['name']}" for v in variants) + " |",
           "|---|---|---|" + "---|" * len(variants)]
    for a in res["adapted"]:
        out.append(f"| {a.path} | w={a.kit_w_um:g} l={a.kit_l_um:g} m={a.kit_m:g} | "
                   f"{a.total_w_um:g} um | " + " | ".join(
                       v["forms"][a.path] if v["forms"][a.path] == "left out"
                       else " ".join(p for p in v["forms"][a.path].split()
                                     if p.split("=")[0].lower() in ("w", "l", "m"))
                       for v in variants) + " |")
    out += [""] + [f"- {v['label']} {v['name']}: {v['what']}; {v['leaves']} leaves, netlist "
                   f"sha256 {v['netlist_sha256']}, run folder {_rel(v['folder'])}"
                   for v in variants]
    out += ["", "## Results", "",
            "Values in ns; differences against (a) in ps and % of (a).", "",
            "| | " + " | ".join(f"{v['label']} {v['name']}" for v in variants) + " | "
            + " | ".join(f"{v['label']} - {base['label']}" for v in others) + " |",
            "|---|" + "---|" * (len(variants) + len(others))]
    for name in TABLES:
        cells = [f"{v['values'][name]:.6f}" if "values" in v else "failed" for v in variants]
        for v in others:
            if "values" in v and "values" in base:
                cells.append(_difference(v["values"][name], base["values"][name]))
            else:
                cells.append("not measured")
        out.append(f"| {name} | " + " | ".join(cells) + " |")
    cost_cells = []
    for v in variants:
        if "cost" not in v:
            cost_cells.append("failed")
            continue
        c = v["cost"]
        cost_cells.append(f"{c['user_s']:.1f} / {c['wall_s']:.1f}"
                          + (" (run cache)" if c["cached"] else ""))
    out.append("| ngspice user / wall s | " + " | ".join(cost_cells) + " |"
               + " |" * len(others))
    if any(v["cost"]["cached"] for v in variants if "cost" in v):
        out += ["", "(run cache): no ngspice ran; the seconds are those of the stored session "
                "that the run cache returned."]
    failed = [v for v in variants if "error" in v]
    if failed:
        out += ["", "## Failures", ""]
        out += [f"- {v['label']} {v['name']}: {v['error']}" for v in failed]
    elif others:
        out += ["", "## Reading", "",
                f"Scale: signoff's arc bound is {characterise.ARC_PCT:g}% or "
                f"{characterise.ARC_NS * 1e3:g} ps, the larger; the step study holds the "
                f"transient step to a tenth of it ({stepstudy.SHARE_PCT:g}% or "
                f"{stepstudy.SHARE_NS * 1e3:g} ps), a measure of the numerical noise of one "
                "value.", ""]
        for v in others:
            worst = max(TABLES, key=lambda n: abs(v["values"][n] - base["values"][n]))
            out.append(f"- {v['label']} {v['name']} against (a): the largest difference of the "
                       f"four values is in {worst}, "
                       f"{_difference(v['values'][worst], base['values'][worst])}; "
                       + _against_bounds(v["values"][worst], base["values"][worst]) + ".")
    return out


def _against_bounds(value: float, base: float) -> str:
    """Where a difference lies against signoff's arc bound and the step study's tenth of it."""
    d = abs(value - base)
    arc = max(characterise.ARC_PCT / 100 * abs(base), characterise.ARC_NS)
    share = max(stepstudy.SHARE_PCT / 100 * abs(base), stepstudy.SHARE_NS)
    if d <= share:
        return (f"within the step study's tenth of signoff's arc bound ({share * 1e3:.3g} ps "
                "here)")
    if d <= arc:
        return (f"above the step study's tenth ({share * 1e3:.3g} ps here), within signoff's "
                f"arc bound ({arc * 1e3:.3g} ps here)")
    return f"above signoff's arc bound ({arc * 1e3:.3g} ps here)"


def main(argv: list[str] | None = None) -> int:
    if argv:
        print(f"usage: {COMMAND} (no arguments)", file=sys.stderr)
        return 2
    rid = characterise.run_id(KIT, CELL, CORNER, RELATED_PIN, PIN, f"{SLEW_NS:g}",
                              f"{LOAD_PF:g}", "adaptation-effect")
    res = run(rid)
    text = "\n".join(report_lines(res)) + "\n"
    atomic.write_text(REPORT, text)
    print(text, end="")
    failed = [v["name"] for v in res["variants"] if "error" in v]
    if failed:
        print(f"{COMMAND}: variant(s) {', '.join(failed)} failed; see {_rel(REPORT)}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

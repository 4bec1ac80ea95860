"""The surrogate's report (architecture sections 9 and 11): groups, the fitted linear part, the
held-out gate's histogram per arc class and its worst point, the regression draws, and the
end-of-life and 1e5 s derates per pad, rise and fall apart, from the committed samples and
fragments.

    python -m duty_drift.surrogate_report --kit ihp-sg13g2 --cells C... --out reports/F.md
"""
from __future__ import annotations

import argparse
import subprocess
import sys
from pathlib import Path

from . import atomic, header, liberty, surrogate
from .kit import ROOT, load_kit

AGED = ("t1e5", "eol")


def derates(fresh_cell, aged_cell, arcs: dict[str, dict]) -> dict[str, tuple]:
    """Per output edge (cell_rise, cell_fall): the largest aged / fresh delay ratio over the
    arcs and grid nodes where the fresh delay is positive (a ratio of a negative or zero delay
    says nothing of a slow-down), with the arc and node that set it, and the count of nodes
    left out as not positive."""
    out = {}
    for edge in ("cell_rise", "cell_fall"):
        best, skipped = None, 0
        for slug, arc in arcs.items():
            f = fresh_cell.table(arc["related_pin"], arc["pin"], edge, arc["timing_type"])
            a = aged_cell.table(arc["related_pin"], arc["pin"], edge, arc["timing_type"])
            if (list(f.index_1) != list(a.index_1) or list(f.index_2) != list(a.index_2)):
                raise surrogate.SurrogateError(f"{slug} {edge}: aged grid differs from fresh")
            for i, s in enumerate(f.index_1):
                for j, c in enumerate(f.index_2):
                    d0, d = float(f.values[i][j]), float(a.values[i][j])
                    if d0 <= 0:
                        skipped += 1
                        continue
                    if best is None or d / d0 > best[0]:
                        best = (d / d0, slug, float(s), float(c), d0, d)
        if best is None:
            raise surrogate.SurrogateError(f"{edge}: no node with a positive fresh delay")
        out[edge] = best + (skipped,)
    return out


def direct_text(rev: str, kit_name: str, cell: str) -> str:
    """The eol fragment of `cell` as commit `rev` holds it (git show)."""
    path = f"liberty/{kit_name}/eol/{cell}.lib"
    done = subprocess.run(["git", "show", f"{rev}:{path}"], cwd=ROOT, capture_output=True,
                          text=True)
    if done.returncode != 0 or not done.stdout:
        raise surrogate.SurrogateError(f"git show {rev}:{path}: {done.stderr.strip()}")
    return done.stdout


def against_direct(fit_cell, direct_cell, arcs: dict[str, dict]) -> list[tuple]:
    """Per arc and table: the fit's eol table against a direct eol characterisation at the
    grid nodes that both hold; (slug, table, nodes, worst ratio to the bound, its node and
    both values)."""
    out = []
    for slug, arc in arcs.items():
        for name in surrogate.TABLES:
            a = fit_cell.table(arc["related_pin"], arc["pin"], name, arc["timing_type"])
            b = direct_cell.table(arc["related_pin"], arc["pin"], name, arc["timing_type"])
            i1, i2 = [float(v) for v in b.index_1], [float(v) for v in b.index_2]
            worst, nodes = (0.0, None, None, None, None), 0
            for i, sl in enumerate(a.index_1):
                for j, ld in enumerate(a.index_2):
                    if float(sl) in i1 and float(ld) in i2:
                        nodes += 1
                        ref = float(b.values[i1.index(float(sl))][i2.index(float(ld))])
                        got = float(a.values[i][j])
                        r = abs(got - ref) / surrogate.bound_ns(ref)
                        if worst[1] is None or r > worst[0]:
                            worst = (r, float(sl), float(ld), ref, got)
            if not nodes:
                raise surrogate.SurrogateError(f"{slug} {name}: no common grid node")
            out.append((slug, name, nodes) + worst)
    return out


def added_delay(fresh_cell, aged_cell, arcs: dict[str, dict]) -> dict[str, tuple]:
    """Per output edge: the largest aged - fresh delay over the arcs and grid nodes, with the
    arc and node that set it."""
    out = {}
    for edge in ("cell_rise", "cell_fall"):
        best = None
        for slug, arc in arcs.items():
            f = fresh_cell.table(arc["related_pin"], arc["pin"], edge, arc["timing_type"])
            a = aged_cell.table(arc["related_pin"], arc["pin"], edge, arc["timing_type"])
            for i, sl in enumerate(f.index_1):
                for j, ld in enumerate(f.index_2):
                    d0, d = float(f.values[i][j]), float(a.values[i][j])
                    if best is None or d - d0 > best[0]:
                        best = (d - d0, slug, float(sl), float(ld), d0, d)
        out[edge] = best
    return out


def signoff_lines(path: Path) -> list[str]:
    """Per corner: signoff's arcs items of delay and slew tables (report.json), passed of all
    and the worst |table - ngspice| over the bound (5% or 2 ps, the larger)."""
    import json
    doc = json.loads(Path(path).read_text())
    items = doc["checks"]["arcs"]["items"]
    per: dict[str, list] = {}
    for it in items:
        cell, corner, kind = it["name"].split("/")[:3]
        if kind not in ("delay", "slew"):
            continue
        sims = it.get("ngspice_ps")
        if "table_ps" not in it or not sims:
            raise surrogate.SurrogateError(f"{path}: item {it['name']} has no table_ps or "
                                           "ngspice_ps")
        ratio = max(abs(it["table_ps"] - v) / max(0.05 * abs(v), 2.0) for v in sims)
        per.setdefault(corner, []).append((ratio, it["status"] == "pass", it["name"]))
    if not per:
        raise surrogate.SurrogateError(f"{path}: no delay or slew items")
    rows = []
    for corner, got in per.items():
        w = max(got)
        rows.append(f"| {corner} | {sum(ok for _, ok, _ in got)} of {len(got)} | {w[0]:.3f} "
                    f"({w[2]}) |")
    return ["## Sign-off", "",
            f"`signoff run signoff/sg13g2_pads.toml` (signoff {doc['version']}), last verdict "
            f"{doc['verdict']}; its arcs check simulates each corner's netlist at one grid point "
            "and one between points of each delay and slew table and compares the merged "
            "library, the t1e5 and eol tables being the fit's. Per corner, the items passed "
            "and the worst error over the bound:", "",
            "| corner | delay and slew items passed | worst (item) |", "|---|---|---|", *rows,
            ""]


def regression_lines(regression: dict, runs: dict, folder: Path | None, raw: dict,
                     plan) -> list[str]:
    """The regression draws' section: per draw and cell the points, the misses and the worst
    point."""
    if folder is None:
        return []
    draws = {d.name: d for d in surrogate.regression_of(raw.get("surrogate"), plan, "kit")}
    rows, left = [], []
    for name, d in draws.items():
        for cell, errs in sorted(regression.get(name, {}).items()):
            w = surrogate.worst(errs)
            rows.append(f"| {name} | {cell} | {runs[cell]} | {len(errs)} | "
                        f"{len(surrogate.misses(errs))} | {w.ratio:.3f} | {w.label()} |")
        left += [f"- {name}: {lo.cell} {lo.arc} seed {lo.seed} vector {lo.vector} left out "
                 f"({lo.reason})" for lo in d.left_out]
    if not rows:
        raise surrogate.SurrogateError(f"{folder}: no regression rows")
    return ["## Regression draws", "",
            "Points that CI judges with the gate's bound (tests/test_surrogate_committed.py), "
            "read from the regression files (surrogate/<kit>/regression/<cell>.json, "
            "`duty-drift sample --regression`); no part of the gate, because each was judged or "
            "used before the fit's form was chosen (the kit file's comment says which and how). "
            "Each draw's reason:", "",
            *[f"- {d.name}: {d.reason}" for d in draws.values()], "",
            "| draw | cell | run | points | past the bound | worst | worst point |",
            "|---|---|---|---|---|---|---|", *rows, "", *left, ""]


def report_lines(kit_name: str, cells: list[str], direct_rev: str | None = None,
                 signoff_json: Path | None = None, regression_dir: Path | None = None
                 ) -> list[str]:
    kit = load_kit(kit_name)
    plan = surrogate.plan_of(kit.raw.get("surrogate"), f"kits/{kit_name}.toml")
    base = ROOT / "liberty" / kit_name
    lines = [f"# Surrogate of the aged {kit_name} tables",
             "",
             f"Generated by `python -m duty_drift.surrogate_report --kit {kit_name} --cells "
             f"{' '.join(cells)}"
             + (f" --direct-rev {direct_rev}" if direct_rev else "")
             + (" --signoff-json build/signoff/sg13g2_pads/report.json" if signoff_json else "")
             + (f" --regression-dir surrogate/{kit_name}/regression" if regression_dir else "")
             + " --out ...` from the committed sample files "
             f"(surrogate/{kit_name}/<cell>.json) and fragments (liberty/{kit_name}/<corner>/"
             "<cell>.lib); do not edit by hand. The method: architecture section 9; the module "
             "text of duty_drift/surrogate.py.",
             "",
             "## Sampling plan",
             "",
             f"From kits/{kit_name}.toml [surrogate]: {plan.shift_vectors} training shift vectors "
             f"an arc (scrambled Sobol over the PMOS groups, seed {plan.seed}) and "
             f"{plan.lifetime_vectors} on the line of the age point's lifetimes (every group at "
             "one scale), each one ngspice session over "
             f"{plan.points_per_vector} nodes of the fresh grid (seeds {plan.seed + 1} and "
             f"{plan.seed + 2}); {plan.heldout_vectors} held-out vectors of "
             f"{plan.heldout_points} points between the nodes (seeds {plan.heldout_seed} and "
             f"{plan.heldout_seed + 1}), never fitted. Each group's shift runs from 0 to "
             f"{plan.scale_max:g} times its end-of-life shift. Disable arcs are not sampled "
             "(duty_drift/sampling.py, NOT_SAMPLED, with its reason); they are left out of every "
             "aged library. The regression draws (section Regression draws) are judged with the "
             "gate's bound but are no part of the gate.",
             ""]
    errors, classes, alpha_rows, derate_rows, runs, group_rows = [], {}, [], [], [], []
    regression, regression_runs = {}, {}
    direct_rows, added_rows = [], []
    lin_worst = {}
    for cell in cells:
        spath = ROOT / "surrogate" / kit_name / f"{cell}.json"
        s = surrogate.load_samples(spath)
        fresh_cell, fresh = surrogate.fresh_for(s, base / "fresh" / f"{cell}.lib")
        fits = surrogate.fit_cell(s, fresh)
        errs = surrogate.heldout_errors(s, fresh, fits)
        errors += errs
        for slug, arc in s.arcs.items():
            classes[f"{cell} {slug}"] = surrogate.arc_class(arc)
        aged_runs = {}
        for corner in AGED:
            atext = (base / corner / f"{cell}.lib").read_text()
            aged_runs[corner] = liberty.fragment_run_id(atext)
            aged_cell = header.header_from_text(atext, corner, [cell]).cell(cell)
            if corner == "eol" and direct_rev is not None:
                dtext = direct_text(direct_rev, kit_name, cell)
                dcell = header.header_from_text(dtext, "direct", [cell]).cell(cell)
                for slug, name, nodes, r, sl, ld, ref, got in against_direct(
                        aged_cell, dcell, s.arcs):
                    direct_rows.append(
                        f"| {cell} | {liberty.fragment_run_id(dtext)} | {slug} | {name} | "
                        f"{nodes} | {r:.3f} | {sl:g} ns, {ld:g} pF: {ref * 1e3:.2f} ps direct, "
                        f"{got * 1e3:.2f} ps fit |")
            for edge, (ratio, slug, sl, ld, d0, d, skipped) in derates(
                    fresh_cell, aged_cell, s.arcs).items():
                derate_rows.append(f"| {cell} | {corner} | {edge.split('_')[1]} | {ratio:.4f} | "
                                   f"{slug} at {sl:g} ns, {ld:g} pF ({d0 * 1e3:.2f} -> "
                                   f"{d * 1e3:.2f} ps) | {skipped} |")
            for edge, (added, slug, sl, ld, d0, d) in added_delay(fresh_cell, aged_cell,
                                                                   s.arcs).items():
                added_rows.append(f"| {cell} | {corner} | {edge.split('_')[1]} | "
                                  f"{added * 1e3:.2f} | {slug} at {sl:g} ns, {ld:g} pF "
                                  f"({d0 * 1e3:.2f} -> {d * 1e3:.2f} ps) |")
        runs.append(f"| {cell} | {s.run_id} | {s.fresh_run_id} | {aged_runs['t1e5']} | "
                    f"{aged_runs['eol']} | {sum(1 for r in s.rows if r.set == 'train')} | "
                    f"{sum(1 for r in s.rows if r.set == 'heldout')} | "
                    f"{s.ngspice.get('sessions', '-')} | {s.ngspice.get('user_s', '-')} | "
                    f"{s.ngspice.get('sessions_op_stepped', '-')} |")
        for g in s.groups:
            group_rows.append(f"| {cell} | {g.name} | {len(g.devices)} | {g.norm:.5f} | "
                              f"{min(g.eol_v) * 1e3:.1f} to {max(g.eol_v) * 1e3:.1f} |")
        pmos = {slug: surrogate.PMOS_DRIVEN.get(surrogate.arc_class(arc), ())
                for slug, arc in s.arcs.items()}
        for (slug, name), fit in fits.items():
            t = fresh[slug][name]
            change = [fit.linear(t.values[i][j], sl, ld, [1.0] * len(s.groups))
                      - t.values[i][j] for i, sl in enumerate(t.index_1)
                      for j, ld in enumerate(t.index_2)]
            alpha_rows.append(f"| {cell} | {slug} | {name} | "
                              + ", ".join(f"{a:.3f}" for a in fit.alpha)
                              + f" | {min(change) * 1e3:+.2f} to {max(change) * 1e3:+.2f} | "
                              + ("yes" if name in pmos[slug] else "no") + " |")
        if regression_dir is not None:
            reg = surrogate.load_samples(regression_dir / f"{cell}.json", regression=True)
            for which, errs in surrogate.regression_errors(s, reg, fresh, fits).items():
                draw = which.split("/")[0]
                regression.setdefault(draw, {}).setdefault(cell, []).extend(errs)
                regression_runs[cell] = reg.run_id
        for e in errs:
            key = f"{cell} {e.arc}"
            lin = abs(e.linear - e.sim) / surrogate.bound_ns(e.sim)
            lin_worst[key] = max(lin_worst.get(key, 0.0), lin)
    lines += ["## Runs", "",
              "| cell | samples run | fresh run (400 K) | t1e5 fragment run | eol fragment run | "
              "training points | held-out points | ngspice sessions | ngspice user s | "
              "sessions with op stepping |",
              "|---|---|---|---|---|---|---|---|---|---|", *runs, "",
              "ngspice user seconds are those of the sessions when they ran (the run cache keeps "
              "them for a session that a later sample run found there). Sessions with op "
              "stepping: sessions in which ngspice solved transients' operating points by gmin "
              "stepping after a singular-matrix warning, which the sample sessions accept "
              "(duty_drift/sampling.py states why); the characterisation's own sessions do not.",
              "",
              "## PMOS groups", "",
              "PMOS with a shift at end of life that share duty cycle and domain. norm: the mean "
              "of dVth_eol / (V_domain - |Vth0|) over the group's devices.", "",
              "| cell | group | devices | norm | eol shift (mV) |", "|---|---|---|---|---|",
              *group_rows, "",
              "## Fitted linear part", "",
              "The linear part's terms per group: alpha_g, the NBTI paper's share of the fresh "
              "value, in the groups' order above, and three terms in picoseconds (per ns of slew, "
              "per pF of load and alone; duty_drift/surrogate.py, TERMS). The change column is "
              "the linear part's change at end of life (every group at its eol shift), least and "
              "greatest over the fresh grid's nodes, in ps. Held at or above 0: the PMOS-driven "
              "tables, whose linear change on the lifetimes' line is held at least 0 at every "
              "node; the residual regressor adds its rise from no shift, which is at least 0. "
              "This form replaced the former one (alpha alone, and the residual as S h(f) with h "
              "non-decreasing in S; commit c3cbb5f), whose misses the reasons of the regression "
              "draws below name.",
              "", "| cell | arc | table | alpha | linear change at eol (ps) | held at or above 0 |",
              "|---|---|---|---|---|---|", *alpha_rows, ""]
    hist, missed = surrogate._gate_lines(errors, classes)
    lines += ["## Held-out gate", "",
              f"Each held-out point within {surrogate.GATE_PCT:g}% or "
              f"{surrogate.GATE_NS * 1e3:g} ps of ngspice, the larger (make heldout, run in CI). "
              f"{len(errors)} points (four tables at each held-out row), {len(missed)} past the "
              "bound. Errors in percent of |ngspice|, per arc class:", "", *hist, ""]
    for e in missed:
        lines.append(f"- MISS {e.label()}")
    lines += ["", "The linear part alone (its four terms, no residual regressor), worst "
              "error over the bound per arc:", "", "| cell arc | worst, linear part only |",
              "|---|---|", *[f"| {k} | {v:.3f} |" for k, v in sorted(lin_worst.items())], "",
              *regression_lines(regression, regression_runs, regression_dir, kit.raw, plan),
              "## Derates", "",
              "Per pad and output edge: the largest aged / fresh (400 K) cell delay ratio over "
              "the sampled arcs and the fresh grid's nodes, and where it is set; nodes whose "
              "fresh delay is zero or negative (pad -> p2c at large slews) are left out and "
              "counted. The SDC that carries them, and its timed-path gate, are not built yet "
              "(signoff/pending, duty-drift:sdc).", "",
              "| cell | corner | edge | derate | set by | nodes left out |",
              "|---|---|---|---|---|---|", *derate_rows, "",
              "A ratio of a delay near zero is large for a small change: the pad -> p2c rise "
              "derates of sg13g2_IOPadIn and sg13g2_IOPadInOut30mA are set where the fresh delay "
              "is a few picoseconds (the fresh delay changes sign at a slew between 0.6 and "
              "1.5 ns, by load). The "
              "largest delay that ageing adds, per pad and edge, over the same arcs and nodes "
              "(every node counted):", "",
              "| cell | corner | edge | added delay (ps) | where |", "|---|---|---|---|---|",
              *added_rows, ""]
    if signoff_json is not None:
        lines += signoff_lines(signoff_json)
    if direct_rev is not None:
        lines += ["## The fit's eol tables against a direct eol characterisation", "",
                  f"A second simulation: the eol fragments of commit {direct_rev}, characterised "
                  "directly on the eol netlist (no fit, their own refined grids), against the "
                  "fit's eol tables at the grid nodes that both hold. The worst node of each "
                  "table, its error in units of the bound (5% or 2 ps, the larger):", "",
                  "| cell | direct run | arc | table | common nodes | worst | at |",
                  "|---|---|---|---|---|---|---|", *direct_rows, ""]
    return lines


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m duty_drift.surrogate_report")
    ap.add_argument("--kit", required=True)
    ap.add_argument("--cells", nargs="+", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--direct-rev", default=None,
                    help="a commit whose eol fragments were characterised directly, to compare")
    ap.add_argument("--signoff-json", default=None,
                    help="signoff's report.json of a run on the merged libraries")
    ap.add_argument("--regression-dir", default=None,
                    help="the folder of the regression files (surrogate/<kit>/regression)")
    a = ap.parse_args(argv)
    try:
        signoff_json = None if a.signoff_json is None else Path(a.signoff_json)
        regression_dir = None if a.regression_dir is None else Path(a.regression_dir)
        atomic.write_text(Path(a.out), "\n".join(report_lines(a.kit, a.cells, a.direct_rev,
                                                              signoff_json, regression_dir)))
    except Exception as err:
        print(f"surrogate report: {type(err).__name__}: {err}", file=sys.stderr)
        return 2
    print(a.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

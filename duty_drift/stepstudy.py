"""Step study: the transient settings of the characterisation decks, chosen by measurement.

For one pad at one corner, every arc is simulated on the kit's index grid with a transient max
step of the stop time over N, for each N of a ladder whose rungs are 4 apart (125, 500, 2000,
8000). Per arc class (kit.STEP_CLASSES) the chosen count is the least N, the largest max step,
(a) whose every delay and transition lies within a tenth of signoff's arc bound of the run with
4 N (a step four times finer): 0.5% of the finer value or 0.2 ps, the larger; and (b) whose
every table keeps its kit median (kitmedian.table_errors at the kit's grid points) within
MEDIAN_POINTS of the run at the reference count, the count of the fragments made before the
study (2000), so that a table measured as before keeps its kit median.

    python -m duty_drift.stepstudy run --kit K --cell C --corner ref
                                       [--steps 125,500,2000,8000] [--reference 2000]
                                       [--jobs N] [--out build/step-study/C-ref.json]
    python -m duty_drift.stepstudy report --study FILE [--md reports/step-study.md]
                                          [--csv reports/step-study.csv]

run writes every measured value and each run's ngspice user and wall seconds to the JSON file;
report writes the chosen counts and the CPU they save (generated files, which say so)."""
from __future__ import annotations

import argparse
import csv
import hashlib
import json
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from . import characterise as ch
from . import atomic, header, kitmedian
from .agepoint import load_agepoint
from .kit import ROOT, STEP_CLASSES, load_kit, load_pad

SHARE_PCT = 0.5          # a tenth of signoff's arc_error_pct (5%)
SHARE_NS = 0.0002        # a tenth of signoff's arc_error_ps (2 ps)
MEDIAN_POINTS = 0.1     # (b): a kit median moves by at most this many points
LADDER = (125, 500, 2000, 8000)
REFERENCE = 2000         # tstop / 2000: the max step of the fragments of runs r20261219T2240Z
TABLES = ch.TABLES


class StudyError(Exception):
    pass


def _key(slew: float, load: float) -> str:
    return f"{slew:g},{load:g}"


def _one(job) -> tuple[str, float, dict]:
    kit_name, cell, corner_name, arc_index, steps, netlist_file, c_pad_pf, folder = job
    kit = load_kit(kit_name)
    pad = load_pad(kit_name, cell)
    corner = load_agepoint().corner(corner_name)
    kit_header = header.read_header(kit.liberty_ref, [cell])
    th = ch.thresholds(kit_header)
    prep = ch.netlist.prepare(kit, cell)
    arc = pad.arcs[arc_index]
    i1, i2 = ch.arc_grid(kit_header, cell, arc["related_pin"], arc["pin"], arc["timing_type"])
    points = [ch.Point(s, c) for s in i1 for c in i2]
    vals = ch.sweep(kit, pad, arc, prep, Path(netlist_file), corner, th, points, Path(folder),
                    c_pad_pf if arc["timing_type"] == "three_state_disable" else None, steps)
    cost = vals.pop("_cost")
    return ch.arc_key(arc), steps, {"user_s": cost["user_s"], "wall_s": cost["wall_s"],
                                    "points": {_key(*k): v for k, v in vals.items()}}


def run(kit_name: str, cell: str, corner_name: str, ladder, jobs: int, out: Path,
        reference: int = REFERENCE) -> dict:
    """Every arc of the cell at every count of the ladder, one ngspice session (one thread) a
    job, `jobs` jobs at a time, on the netlist that `make netlists` wrote for the corner."""
    ladder = sorted(set(int(n) for n in ladder))
    if len(ladder) < 2 or any(b != 4 * a for a, b in zip(ladder, ladder[1:])):
        raise StudyError(f"steps {ladder}: a ladder of at least two counts, each 4 times the last")
    if reference not in ladder:
        raise StudyError(f"reference count {reference} is not on the ladder {ladder}")
    if jobs < 1:
        raise StudyError("--jobs is a count of at least 1")
    kit = load_kit(kit_name)
    pad = load_pad(kit_name, cell)
    corner = load_agepoint().corner(corner_name)
    netlist_file = ch.netlist_path(corner_name, cell)
    if not netlist_file.is_file():
        raise StudyError(f"{netlist_file.relative_to(ROOT)} is missing: run make netlists first")
    rid = ch.run_id(kit_name, cell, corner_name, "step-study")
    base = ROOT / "build" / "step-study" / "run" / rid
    c_pad_pf = None
    three = [a["pin"] for a in pad.arcs if a["timing_type"] == "three_state_disable"]
    if three:
        kit_header = header.read_header(kit.liberty_ref, [cell])
        th = ch.thresholds(kit_header)
        prep = ch.netlist.prepare(kit, cell)
        i1, _ = ch.arc_grid(kit_header, cell, *ch._any_arc_at(pad, three[0]))
        cap = ch.pin_capacitance(kit, pad, three[0], prep, netlist_file, corner, th, i1[0])
        c_pad_pf = ch.pad_capacitance_pf(cap)
    work = [(kit_name, cell, corner_name, k, n, str(netlist_file), c_pad_pf,
             str(base / f"{ch.arc_key(a).replace('->', '-').replace(' ', '-')}-{n}"))
            for k, a in enumerate(pad.arcs) for n in ladder]
    work.sort(key=lambda w: -w[4])          # the finest (longest) runs first
    study = {"generator": f"python -m duty_drift.stepstudy run --kit {kit_name} --cell {cell} "
                          f"--corner {corner_name} --steps {','.join(map(str, ladder))} "
                          f"--reference {reference}",
             "run_id": rid, "kit": kit_name, "cell": cell, "corner": corner_name,
             "netlist_sha256": hashlib.sha256(netlist_file.read_bytes()).hexdigest()[:16],
             "c_pad_pf": c_pad_pf, "ladder": ladder, "reference": reference, "arcs": {}}
    for k, a in enumerate(pad.arcs):
        study["arcs"][ch.arc_key(a)] = {"class": ch.step_class(kit, pad, a), "runs": {}}
    with ProcessPoolExecutor(max_workers=min(jobs, len(work))) as pool:
        for arc_name, steps, got in pool.map(_one, work):
            study["arcs"][arc_name]["runs"][str(steps)] = got
            print(f"step study {rid}: {arc_name} steps {steps}: {len(got['points'])} points, "
                  f"ngspice {got['user_s']:.0f} s user / {got['wall_s']:.0f} s wall",
                  file=sys.stderr)
    atomic.write_text(out, json.dumps(study, indent=1))
    return study


def worst_deviation(coarse: dict, fine: dict) -> dict:
    """The largest |coarse - fine| over the points and tables, in units of the share bound
    (SHARE_PCT of |fine| or SHARE_NS, the larger; 1 is the bound), with where it is. Both runs
    must hold the same points, each with the four tables."""
    if set(coarse) != set(fine):
        raise StudyError(f"the runs hold different points: {sorted(set(coarse) ^ set(fine))[:4]}")
    if not fine:
        raise StudyError("no point to compare")
    worst = None
    for point in sorted(fine):
        for table in TABLES:
            try:
                pair = (coarse[point][table], fine[point][table])
            except (KeyError, TypeError):
                raise StudyError(f"point {point}: no {table} value in both runs") from None
            if not all(isinstance(x, (int, float)) and not isinstance(x, bool)
                       and math.isfinite(x) for x in pair):
                raise StudyError(f"point {point}: {table} values {pair} are not finite numbers")
            c, f = float(pair[0]), float(pair[1])
            ratio = abs(c - f) / max(SHARE_PCT / 100 * abs(f), SHARE_NS)
            if worst is None or ratio > worst["ratio"]:
                worst = {"ratio": ratio, "point": point, "table": table, "coarse": c, "fine": f}
    return worst


def median_changes(study: dict) -> dict[str, dict[int, dict]]:
    """Per arc class and count N: the largest change, in points, of a table's kit median at N
    from its median at the study's reference count, over the class's arcs and tables."""
    kit = load_kit(study["kit"])
    info = header.read_header(kit.liberty_ref, [study["cell"]]).cell(study["cell"])
    ref = str(study["reference"])
    out: dict[str, dict[int, dict]] = {}
    for arc_name, arc in study["arcs"].items():
        medians = table_medians(arc_name, arc, info)
        missing = [str(n) for n in study["ladder"] if str(n) not in medians]
        if missing or ref not in medians:
            raise StudyError(f"{arc_name}: no run at steps {', '.join(missing or [ref])}")
        for n in sorted(int(x) for x in study["ladder"]):
            for table in TABLES:
                change = medians[str(n)][table] - medians[ref][table]
                worst = out.setdefault(arc["class"], {}).get(n)
                if worst is None or abs(change) > abs(worst["points"]):
                    out[arc["class"]][n] = {"points": change, "arc": arc_name, "table": table}
    return out


def table_medians(arc_name: str, arc: dict, info) -> dict[str, dict[str, float]]:
    """Kit median (%) of each table of each run of the arc, at the kit's grid points."""
    related, rest = arc_name.split("->")
    pin, _, timing_type = rest.partition(" ")
    kit_arc = info.arc(related, pin, timing_type or "combinational")
    out: dict[str, dict[str, float]] = {}
    for steps, one in arc["runs"].items():
        pts = one["points"]
        for table in TABLES:
            kit_t = kit_arc.tables[table]
            values = []
            for s in kit_t.index_1:
                row = []
                for c in kit_t.index_2:
                    if _key(s, c) not in pts:
                        raise StudyError(f"{arc_name} steps {steps}: no point {_key(s, c)} of "
                                         "the kit's grid")
                    if table not in pts[_key(s, c)]:
                        raise StudyError(f"{arc_name} steps {steps}: no {table} at point "
                                         f"{_key(s, c)}")
                    row.append(pts[_key(s, c)][table])
                values.append(row)
            out.setdefault(steps, {})[table] = 100 * float(np.median(kitmedian.table_errors(
                kit_t.index_1, kit_t.index_2, values, kit_t, f"{arc_name} {table}")))
    return out


def choose(study: dict, changes: dict[str, dict[int, dict]]) -> dict[str, dict]:
    """choose_all on one study."""
    return choose_all([study], [changes])


def choose_all(studies: list[dict], changes: list[dict[str, dict[int, dict]]]
               ) -> dict[str, dict]:
    """Per arc class, over the arcs of every study (one a pad): each pair of rungs (N, 4 N) with
    its worst deviation, the largest change of a kit median at N (`changes`, one median_changes
    a study), and the chosen count, the least N whose pair keeps within the bound and whose
    medians move by at most MEDIAN_POINTS on every arc of the class (met); a count that some arc
    of the class lacks is not judged. A class with no such count keeps the reference count, the
    count of the fragments made before the study, and is not met: signoff/pending lists it
    (duty-drift:steps:<class>)."""
    if not studies or len(studies) != len(changes):
        raise StudyError("no study, or not one median change table a study")
    refs = {s.get("reference") for s in studies}
    if len(refs) != 1:
        raise StudyError(f"the studies have different reference counts: {sorted(map(str, refs))}")
    reference = refs.pop()
    out: dict[str, dict] = {}
    for study, change in zip(studies, changes):
        ladder = sorted(int(n) for n in study["ladder"])
        for arc_name, arc in study["arcs"].items():
            label = arc_name if len(studies) == 1 else f"{study['cell']} {arc_name}"
            cls = arc["class"]
            if cls not in STEP_CLASSES:
                raise StudyError(f"{label}: unknown class {cls!r}")
            entry = out.setdefault(cls, {"arcs": [], "pairs": {}})
            entry["arcs"].append(label)
            for n, n4 in zip(ladder, ladder[1:]):
                try:
                    coarse, fine = arc["runs"][str(n)], arc["runs"][str(n4)]
                except KeyError as err:
                    raise StudyError(f"{label}: no run with steps {err.args[0]}") from None
                try:
                    moved = change[cls][n]
                except KeyError:
                    raise StudyError(f"class {cls}: no kit-median change at steps {n}") from None
                if len(studies) > 1:
                    moved = moved | {"arc": f"{study['cell']} {moved['arc']}"}
                w = worst_deviation(coarse["points"], fine["points"]) | {"arc": label}
                pair = entry["pairs"].setdefault(n, {"worst": w, "user_s": 0.0,
                                                     "user_s_finer": 0.0, "arcs": 0,
                                                     "median": moved})
                if w["ratio"] > pair["worst"]["ratio"]:
                    pair["worst"] = w
                if abs(moved["points"]) > abs(pair["median"]["points"]) or \
                        math.isnan(moved["points"]):
                    pair["median"] = moved
                pair["user_s"] += coarse["user_s"]
                pair["user_s_finer"] += fine["user_s"]
                pair["arcs"] += 1
    for cls, entry in out.items():
        judged = {n: p for n, p in entry["pairs"].items() if p["arcs"] == len(entry["arcs"])}
        ok = [n for n, p in judged.items()
              if p["worst"]["ratio"] <= 1.0 and abs(p["median"]["points"]) <= MEDIAN_POINTS]
        entry["met"] = bool(ok)
        if ok:
            entry["chosen"] = min(ok)
        elif reference in entry["pairs"]:
            entry["chosen"] = reference
        else:
            raise StudyError(f"class {cls}: no count keeps within the bound of a step four times "
                             f"finer and its kit medians within {MEDIAN_POINTS:g} point, and the "
                             f"reference count {reference} has no pair to keep")
    return out


def _runs(study: dict) -> dict[str, dict]:
    """The study's arcs by their label in a report of several studies: 'cell arc'."""
    return {f"{study['cell']} {a}": arc for a, arc in study["arcs"].items()}


def report_lines(studies: list[dict], chosen: dict) -> list[str]:
    before = str(studies[0]["reference"])
    runs = ", ".join(s["run_id"] for s in studies)
    out = ["# Step study: " + ", ".join(f"{s['cell']} at {s['corner']}" for s in studies), "",
           "Generated by `python -m duty_drift.stepstudy report` from the studies of runs "
           f"{runs}; do not edit by hand. The studies: "
           + "; ".join(f"run {s['run_id']} (`{s['generator']}`, netlist sha256 "
                       f"{s['netlist_sha256']})" for s in studies) + ".", "",
           "Every arc of each pad on the kit's index grid, one ngspice session (one thread) a "
           "run, with a transient max step (and print step) of the stop time over N. The "
           "bound: every delay and transition within a tenth of signoff's arc bound "
           f"({SHARE_PCT:g}% or {SHARE_NS * 1e3:g} ps, the larger) of the run with 4 N. The "
           "chosen N per arc class is the least that keeps within it and whose every table "
           f"keeps its kit median within {MEDIAN_POINTS:g} point of the run at N = {before} (the "
           "count of the fragments made before this study), on every arc of the class in every "
           "study; a count that some arc of the class was not run at is not judged. "
           f"kits/{studies[0]['kit']}.toml [transient.steps_per_stop] holds the choice.", "",
           "| class | N | 4 N | arcs | worst / bound | arc | table | slew,load | N ns | 4 N ns | "
           "user s at N | user s at 4 N | kit median moves (points) |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for cls, entry in chosen.items():
        for n in sorted(entry["pairs"]):
            p = entry["pairs"][n]
            w = p["worst"]
            m = p["median"]
            out.append(f"| {cls} | {n} | {4 * n} | {p['arcs']} of {len(entry['arcs'])} | "
                       f"{w['ratio']:.3f} | {w['arc']} | {w['table']} "
                       f"| {w['point']} | {w['coarse']:.6g} | {w['fine']:.6g} | "
                       f"{p['user_s']:.0f} | {p['user_s_finer']:.0f} | {m['points']:+.3f} "
                       f"({m['arc']} {m['table']}) |")
    arcs = {label: arc for s in studies for label, arc in _runs(s).items()}
    out += ["", "| class | arcs | chosen N | both rules met | user s at N | user s at "
            f"{before} (before) | saved |", "|---|---|---|---|---|---|---|"]
    total_n = total_f = 0.0
    for cls, entry in chosen.items():
        n = str(entry["chosen"])
        labels = [a for a, arc in arcs.items() if arc["class"] == cls]
        user_n = sum(arcs[a]["runs"][n]["user_s"] for a in labels)
        user_f = sum(arcs[a]["runs"][before]["user_s"] for a in labels)
        total_n, total_f = total_n + user_n, total_f + user_f
        out.append(f"| {cls} | {', '.join(labels)} | {n} | "
                   f"{'yes' if entry['met'] else 'no: N = ' + before + ' stays'} | "
                   f"{user_n:.0f} | {user_f:.0f} | {1 - user_n / user_f:.0%} |")
    unmet = [cls for cls, entry in chosen.items() if not entry["met"]]
    out += ["", f"On these pads' grids the chosen counts take {total_n:.0f} s of ngspice user "
            f"time where N = {before} takes {total_f:.0f} s ({1 - total_n / total_f:.0%} less; "
            f"runs {runs}).", ""]
    if unmet:
        out += [f"No judged count meets both rules for {', '.join(unmet)}: "
                f"{'it keeps' if len(unmet) == 1 else 'each keeps'} the count of the fragments "
                f"before the study, N = {before}, and stands on signoff/pending as "
                "duty-drift:steps:<class> with the figures above.", ""]
    for study in studies:
        out += kit_median_lines(study, chosen)
    return out


def kit_median_lines(study: dict, chosen: dict) -> list[str]:
    """Each table of the study's runs against the kit's table at the chosen count and at the
    reference (the pad's ref grid is the kit's; at ref these are the kit-median gate's figures)."""
    kit = load_kit(study["kit"])
    info = header.read_header(kit.liberty_ref, [study["cell"]]).cell(study["cell"])
    ref = str(study["reference"])
    out = [f"## Kit median of the study's tables: {study['cell']}", "",
           f"Each table of run {study['run_id']} ({study['corner']}) against the kit's at its "
           "grid points, at the chosen count and at the reference count.", "",
           "| arc | table | N | median % at N | median % at " + ref + " |",
           "|---|---|---|---|---|"]
    for arc_name, arc in study["arcs"].items():
        n = str(chosen[arc["class"]]["chosen"])
        medians = table_medians(arc_name, arc, info)
        for table in TABLES:
            out.append(f"| {arc_name} | {table} | {n} | {medians[n][table]:.2f} | "
                       f"{medians[ref][table]:.2f} |")
    return out + [""]


def write_report(studies: list[dict], md: Path, csv_path: Path) -> dict:
    chosen = choose_all(studies, [median_changes(s) for s in studies])
    runs = " ".join(s["run_id"] for s in studies)
    md.parent.mkdir(parents=True, exist_ok=True)
    atomic.write_text(md, "\n".join(report_lines(studies, chosen)))
    lines = [f"# generated by python -m duty_drift.stepstudy report from runs {runs}; the chosen "
             "steps_per_stop per arc class (met = no: no count met both rules, the count of the "
             "fragments before the study stays)",
             "class,steps_per_stop,met,worst_ratio,median_points,runs"]
    for cls, entry in chosen.items():
        pair = entry["pairs"][entry["chosen"]]
        lines.append(f"{cls},{entry['chosen']},{'yes' if entry['met'] else 'no'},"
                     f"{pair['worst']['ratio']:.4f},{pair['median']['points']:+.4f},{runs}")
    atomic.write_text(csv_path, "\n".join(lines) + "\n")
    return chosen


def read_unmet(csv_path: Path) -> list[str]:
    """The classes of a committed step-study CSV that no count met (met = no)."""
    rows = [r for r in csv_path.read_text().splitlines() if r and not r.startswith("#")]
    out = []
    for row in csv.DictReader(rows):
        if row.get("met") not in ("yes", "no"):
            raise StudyError(f"{csv_path}: row {row}: met is not yes or no")
        if row["met"] == "no":
            out.append(row["class"])
    return out


def read_chosen(csv_path: Path) -> dict[str, int]:
    """The chosen counts of a committed step-study CSV."""
    rows = [r for r in csv_path.read_text().splitlines() if r and not r.startswith("#")]
    got = {}
    for row in csv.DictReader(rows):
        try:
            cls, n = row["class"], int(row["steps_per_stop"])
        except (KeyError, TypeError, ValueError):
            raise StudyError(f"{csv_path}: garbled row {row}") from None
        if cls not in STEP_CLASSES or cls in got or n < 1:
            raise StudyError(f"{csv_path}: row {row}: an unknown or repeated class, or a count "
                             "below 1")
        got[cls] = n
    if not got:
        raise StudyError(f"{csv_path}: no row")
    return got


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m duty_drift.stepstudy")
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run")
    r.add_argument("--kit", required=True)
    r.add_argument("--cell", required=True)
    r.add_argument("--corner", default="ref")
    r.add_argument("--steps", default=",".join(map(str, LADDER)))
    r.add_argument("--reference", type=int, default=REFERENCE)
    r.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    r.add_argument("--out", type=Path)
    p = sub.add_parser("report")
    p.add_argument("--study", type=Path, required=True, action="append",
                   help="a study's JSON file; give it once a study (pad)")
    p.add_argument("--md", type=Path, default=ROOT / "reports" / "step-study.md")
    p.add_argument("--csv", type=Path, default=ROOT / "reports" / "step-study.csv")
    a = ap.parse_args(argv)
    try:
        if a.cmd == "run":
            out = a.out or ROOT / "build" / "step-study" / f"{a.cell}-{a.corner}.json"
            run(a.kit, a.cell, a.corner, [int(x) for x in a.steps.split(",")], a.jobs, out,
                a.reference)
            print(out)
        else:
            chosen = write_report([json.loads(f.read_text()) for f in a.study], a.md, a.csv)
            for cls, entry in chosen.items():
                print(f"{cls}: steps_per_stop {entry['chosen']}")
    except Exception as err:
        print(f"stepstudy {a.cmd}: {type(err).__name__}: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

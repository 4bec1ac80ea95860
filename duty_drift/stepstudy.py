"""Step study: the transient settings of the characterisation decks, chosen by measurement.

For one pad at one corner, every arc (or the arcs named) is simulated on the kit's index grid
(or on a subset of its slews and loads) with a transient max step of the stop time over N, for
each N of a ladder whose rungs are 4 apart (125, 500, 2000, 8000). Per arc class
(kit.STEP_CLASSES) a count N meets the study's rules when (a) every delay and transition
lies within a tenth of signoff's arc bound of the run with 4 N (a step four times finer): 0.5%
of the finer value or 0.2 ps, the larger; and (b) every table keeps its kit median (at the
study's points of the kit's grid) within MEDIAN_POINTS of the run at the reference count, the
count of the fragments made before the study, so that a table measured as before keeps its
kit median. The chosen count is the one of those whose runs took the least ngspice user
seconds (the least N of equal seconds): a larger max step is not always cheaper, as ngspice
may then reject more steps on the edges.

One ngspice session runs one slew row of an arc at one count. A session that ngspice stops
("Timestep too small") leaves its points unsettled: the study records the message, and a pair
of counts with an unsettled point is not met.

    python -m duty_drift.stepstudy run --kit K --cell C --corner ref
                                       [--arc OUT-PAD] [--slews 0.01,1.5] [--loads 1.12721]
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
import resource
import sys
from types import SimpleNamespace
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import characterise as ch
from . import atomic, header, kitmedian, spice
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


@dataclass
class Session:
    """One ngspice session of a study: one slew row of an arc at one count."""
    kit: str
    cell: str
    corner: str
    arc_index: int            # in the pad file's arcs
    steps: int
    netlist: str
    c_pad_pf: float | None    # a disable arc's pad capacitance
    folder: str
    slew: float
    loads: list[float]


def _one(job: Session) -> tuple[str, float, dict]:
    """Run one session. A session that ngspice stops returns its points as failed, with the
    message and the user seconds it took."""
    kit = load_kit(job.kit)
    pad = load_pad(job.kit, job.cell)
    corner = load_agepoint().corner(job.corner)
    kit_header = header.read_header(kit.liberty_ref, [job.cell])
    th = ch.thresholds(kit_header)
    prep = ch.netlist.prepare(kit, job.cell)
    arc = pad.arcs[job.arc_index]
    points = [ch.Point(job.slew, c) for c in job.loads]
    c_pad_pf = job.c_pad_pf if arc["timing_type"] == "three_state_disable" else None
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        vals = ch.sweep(kit, pad, arc, prep, Path(job.netlist), corner, th, points,
                        Path(job.folder), c_pad_pf, job.steps)
    except spice.SpiceError as err:
        used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        return ch.arc_key(arc), job.steps, {
            "user_s": used, "wall_s": None, "points": {},
            "failed": {_key(job.slew, c): str(err) for c in job.loads}}
    cost = vals.pop("_cost")
    return ch.arc_key(arc), job.steps, {"user_s": cost["user_s"], "wall_s": cost["wall_s"],
                                    "points": {_key(*k): v for k, v in vals.items()},
                                    "failed": {}}


def _subset(given: list[float] | None, grid: list[float], axis: str, label: str) -> list[float]:
    """The given values of an axis (all of the kit's grid for None), each on the grid."""
    if given is None:
        return list(grid)
    if not given:
        raise StudyError(f"{label}: an empty list of {axis}")
    off = [x for x in given if not any(math.isclose(x, g, rel_tol=1e-9) for g in grid)]
    if off:
        raise StudyError(f"{label}: {axis} {off} are not on the kit's grid {grid}")
    return sorted({next(g for g in grid if math.isclose(x, g, rel_tol=1e-9)) for x in given})


def _merge(run: dict, got: dict) -> None:
    """Add one session's result to the run of its arc and count."""
    run["user_s"] += got["user_s"]
    if got["wall_s"] is not None:
        run["wall_s"] += got["wall_s"]
    run["points"].update(got["points"])
    run["failed"].update(got["failed"])


def run(kit_name: str, cell: str, corner_name: str, ladder, jobs: int, out: Path,
        reference: int = REFERENCE, arcs: list[str] | None = None,
        slews: list[float] | None = None, loads: list[float] | None = None) -> dict:
    """The arcs of the cell (arc_slug names; all for None) at every count of the ladder, on the
    kit's grid or the given slews and loads of it, one ngspice session (one thread) a slew row,
    `jobs` sessions at a time, on the netlist that `make netlists` wrote for the corner."""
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
    chosen = ch.pad_arcs(pad, arcs)
    kit_header = header.read_header(kit.liberty_ref, [cell])
    grids = {}
    for a in chosen:
        i1, i2 = ch.arc_grid(kit_header, cell, a["related_pin"], a["pin"], a["timing_type"],
                             a.get("when"))
        label = f"{cell} {ch.arc_key(a)}"
        grids[ch.arc_key(a)] = (_subset(slews, i1, "slews", label),
                                _subset(loads, i2, "loads", label))
    netlist_file = ch.netlist_path(corner_name, cell)
    if not netlist_file.is_file():
        raise StudyError(f"{netlist_file.relative_to(ROOT)} is missing: run make netlists first")
    rid = ch.run_id(kit_name, cell, corner_name, "step-study",
                    *(ch.arc_slug(a) for a in chosen), ",".join(map(str, ladder)))
    base = ROOT / "build" / "step-study" / "run" / rid
    c_pad_pf = None
    three = [a["pin"] for a in chosen if a["timing_type"] == "three_state_disable"]
    if three:
        th = ch.thresholds(kit_header)
        prep = ch.netlist.prepare(kit, cell)
        i1, _ = ch.arc_grid(kit_header, cell, *ch._any_arc_at(pad, three[0]))
        cap = ch.pin_capacitance(kit, pad, three[0], prep, netlist_file, corner, th, i1[0])
        c_pad_pf = ch.pad_capacitance_pf(cap)
    work = [Session(kit_name, cell, corner_name, pad.arcs.index(a), n, str(netlist_file),
                    c_pad_pf, str(base / f"{ch.arc_slug(a)}-{n}-s{slew:g}"), slew,
                    grids[ch.arc_key(a)][1])
            for a in chosen for n in ladder for slew in grids[ch.arc_key(a)][0]]
    work.sort(key=lambda w: (-w.steps, -w.slew))     # the finest and slowest runs first
    given = "".join(f" --arc {ch.arc_slug(a)}" for a in chosen) if arcs else ""
    given += f" --slews {','.join(f'{x:g}' for x in slews)}" if slews else ""
    given += f" --loads {','.join(f'{x:g}' for x in loads)}" if loads else ""
    study = {"generator": f"python -m duty_drift.stepstudy run --kit {kit_name} --cell {cell} "
                          f"--corner {corner_name}{given} --steps {','.join(map(str, ladder))} "
                          f"--reference {reference}",
             "run_id": rid, "kit": kit_name, "cell": cell, "corner": corner_name,
             "netlist_sha256": hashlib.sha256(netlist_file.read_bytes()).hexdigest()[:16],
             "c_pad_pf": c_pad_pf, "ladder": ladder, "reference": reference,
             "session": "slew row", "arcs": {}}
    for a in chosen:
        i1, i2 = grids[ch.arc_key(a)]
        study["arcs"][ch.arc_key(a)] = {
            "class": ch.step_class(kit, pad, a), "when": a.get("when"),
            "runs": {str(n): {"user_s": 0.0, "wall_s": 0.0, "points": {}, "failed": {}}
                     for n in ladder}}
        if slews or loads:      # a subset of the kit's grid
            study["arcs"][ch.arc_key(a)] |= {"slews": i1, "loads": i2}
    with ProcessPoolExecutor(max_workers=min(jobs, len(work))) as pool:
        for arc_name, steps, got in pool.map(_one, work):
            _merge(study["arcs"][arc_name]["runs"][str(steps)], got)
            state = (f"{len(got['points'])} points" if not got["failed"] else
                     f"stopped: {next(iter(got['failed'].values()))}")
            print(f"step study {rid}: {arc_name} steps {steps}: {state}, ngspice "
                  f"{got['user_s']:.0f} s user", file=sys.stderr)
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


def settled(label: str, coarse: dict, fine: dict) -> tuple[dict, dict, dict[str, str]]:
    """The points of two runs of an arc that both settled (as two dicts of values), and the
    points that either left unsettled, with ngspice's message. Both runs must hold the same
    points, each settled or failed."""
    held = [set(r["points"]) | set(r.get("failed", {})) for r in (coarse, fine)]
    if held[0] != held[1]:
        raise StudyError(f"{label}: the runs hold different points: "
                         f"{sorted(held[0] ^ held[1])[:4]}")
    failed = dict(fine.get("failed", {})) | dict(coarse.get("failed", {}))
    both = [p for p in coarse["points"] if p in fine["points"] and p not in failed]
    return ({p: coarse["points"][p] for p in both}, {p: fine["points"][p] for p in both},
            failed)


def median_changes(study: dict) -> dict[str, dict[int, dict]]:
    """Per arc class and count N: the largest change, in points, of a table's kit median at N
    from its median at the study's reference count, over the class's arcs and tables; both
    medians at the points that both runs settled."""
    kit = load_kit(study["kit"])
    info = header.read_header(kit.liberty_ref, [study["cell"]]).cell(study["cell"])
    ref = str(study["reference"])
    out: dict[str, dict[int, dict]] = {}
    for arc_name, arc in study["arcs"].items():
        missing = [str(n) for n in study["ladder"] if str(n) not in arc["runs"]]
        if missing or ref not in arc["runs"]:
            raise StudyError(f"{arc_name}: no run at steps {', '.join(missing or [ref])}")
        for n in sorted(int(x) for x in study["ladder"]):
            runs = {str(n): arc["runs"][str(n)], ref: arc["runs"][ref]}
            unsettled = set(runs[str(n)].get("failed", {})) | set(runs[ref].get("failed", {}))
            medians = table_medians(arc_name, arc | {"runs": runs}, info, unsettled)
            for table in TABLES:
                change = medians[str(n)][table] - medians[ref][table]
                worst = out.setdefault(arc["class"], {}).get(n)
                if worst is None or abs(change) > abs(worst["points"]):
                    out[arc["class"]][n] = {"points": change, "arc": arc_name, "table": table}
    return out


def _grid_index(grid, value: float) -> int:
    found = [k for k, g in enumerate(grid) if math.isclose(float(g), value, rel_tol=1e-9)]
    if not found:
        raise StudyError(f"{value:g} is not on the kit's grid {[float(g) for g in grid]}")
    return found[0]


def table_medians(arc_name: str, arc: dict, info,
                  unsettled: set[str] | frozenset = frozenset()
                  ) -> dict[str, dict[str, float]]:
    """Kit median (%) of each table of each run of the arc, at the study's points of the kit's
    grid (the arc's slews and loads, or the kit's whole grid where it names none), less the
    points in unsettled (a run left them unsettled)."""
    related, rest = arc_name.split("->")
    pin, _, timing_type = rest.partition(" ")
    kit_arc = info.arc(related, pin, timing_type or "combinational", arc.get("when"))
    out: dict[str, dict[str, float]] = {}
    for steps, one in arc["runs"].items():
        pts = one["points"]
        for table in TABLES:
            kit_t = kit_arc.tables[table]
            slews = arc.get("slews") or [float(x) for x in kit_t.index_1]
            loads = arc.get("loads") or [float(x) for x in kit_t.index_2]
            errors = []
            for s in slews:
                i = _grid_index(kit_t.index_1, s)
                for c in loads:
                    j = _grid_index(kit_t.index_2, c)
                    key = _key(s, c)
                    if key in unsettled:
                        continue
                    if key not in pts:
                        raise StudyError(f"{arc_name} steps {steps}: no point {key} of the "
                                         "kit's grid")
                    if table not in pts[key]:
                        raise StudyError(f"{arc_name} steps {steps}: no {table} at point {key}")
                    # the gate's own relative error, on a one-point table of the kit's value
                    at = SimpleNamespace(index_1=np.array([s]), index_2=np.array([c]),
                                         values=np.array([[float(kit_t.values[i, j])]]))
                    errors += list(kitmedian.table_errors([s], [c], [[pts[key][table]]], at,
                                                          f"{arc_name} {table}"))
            if not errors:
                raise StudyError(f"{arc_name} steps {steps}: no settled point")
            out.setdefault(steps, {})[table] = 100 * float(np.median(errors))
    return out


def choose(study: dict, changes: dict[str, dict[int, dict]]) -> dict[str, dict]:
    """choose_all on one study."""
    return choose_all([study], [changes])


def choose_all(studies: list[dict], changes: list[dict[str, dict[int, dict]]]
               ) -> dict[str, dict]:
    """Per arc class, over the arcs of every study (one a pad, or one an arc): each pair of
    rungs (N, 4 N) with its worst deviation at the points that both runs settled, the points
    that either left unsettled, the largest change of a kit median at N (`changes`, one
    median_changes a study), and the chosen count: of the counts N whose pair settled every
    point, keeps within the bound and whose medians move by at most MEDIAN_POINTS on every arc
    of the class (met), the one whose runs took the least ngspice user seconds over the class's
    arcs (the least N of equal seconds); a count that some arc of the class lacks is not
    judged. A class with no such count keeps its reference count, the count of the fragments
    made before the study, and is not met: signoff/pending lists it (duty-drift:steps:...). The
    studies that hold a class must share its reference count."""
    if not studies or len(studies) != len(changes):
        raise StudyError("no study, or not one median change table a study")
    references: dict[str, set] = {}
    for study in studies:
        for arc in study["arcs"].values():
            references.setdefault(arc["class"], set()).add(study.get("reference"))
    for cls, refs in references.items():
        if len(refs) != 1:
            raise StudyError(f"class {cls}: the studies have different reference counts: "
                             f"{sorted(map(str, refs))}")
    out: dict[str, dict] = {}
    for study, change in zip(studies, changes):
        ladder = sorted(int(n) for n in study["ladder"])
        for arc_name, arc in study["arcs"].items():
            label = arc_name if len(studies) == 1 else f"{study['cell']} {arc_name}"
            cls = arc["class"]
            if cls not in STEP_CLASSES:
                raise StudyError(f"{label}: unknown class {cls!r}")
            entry = out.setdefault(cls, {"arcs": [], "pairs": {},
                                         "reference": study.get("reference")})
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
                both_coarse, both_fine, failed = settled(f"{label} steps {n} and {n4}", coarse,
                                                         fine)
                if both_fine:
                    w = worst_deviation(both_coarse, both_fine) | {"arc": label}
                else:       # no point settled in both runs: the pair cannot be met
                    w = {"ratio": math.inf, "point": "-", "table": "-", "coarse": math.nan,
                         "fine": math.nan, "arc": label}
                pair = entry["pairs"].setdefault(n, {"worst": w, "user_s": 0.0,
                                                     "user_s_finer": 0.0, "arcs": 0,
                                                     "median": moved, "unsettled": {}})
                if w["ratio"] > pair["worst"]["ratio"]:
                    pair["worst"] = w
                if abs(moved["points"]) > abs(pair["median"]["points"]) or \
                        math.isnan(moved["points"]):
                    pair["median"] = moved
                pair["unsettled"].update({f"{label} {point}": message
                                          for point, message in failed.items()})
                pair["user_s"] += coarse["user_s"]
                pair["user_s_finer"] += fine["user_s"]
                pair["arcs"] += 1
    for cls, entry in out.items():
        reference = entry["reference"]
        judged = {n: p for n, p in entry["pairs"].items() if p["arcs"] == len(entry["arcs"])}
        ok = [n for n, p in judged.items()
              if p["worst"]["ratio"] <= 1.0 and abs(p["median"]["points"]) <= MEDIAN_POINTS
              and not p["unsettled"]]
        entry["met"] = bool(ok)
        if ok:
            # the cheapest count that meets both rules; a coarser step can cost more
            entry["chosen"] = min(ok, key=lambda n: (entry["pairs"][n]["user_s"], n))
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


def _run_ids(studies: list[dict]) -> list[str]:
    """The studies' run ids, each once (studies started in one minute may share one)."""
    return list(dict.fromkeys(s["run_id"] for s in studies))


def report_lines(studies: list[dict], chosen: dict) -> list[str]:
    runs = ", ".join(_run_ids(studies))
    refs = sorted({s["reference"] for s in studies})
    before = (f"N = {refs[0]}" if len(refs) == 1 else
              "the reference count of its class (" + ", ".join(
                  f"{cls} {entry['reference']}" for cls, entry in chosen.items()) + ")")
    subsets = [s for s in studies if any("slews" in a for a in s["arcs"].values())]
    pads = dict.fromkeys(f"{s['cell']} at {s['corner']}" for s in studies)
    out = ["# Step study: " + ", ".join(pads), "",
           "Generated by `python -m duty_drift.stepstudy report` from the studies of runs "
           f"{runs}; do not edit by hand. The studies: "
           + "; ".join(f"run {s['run_id']} (`{s['generator']}`, netlist sha256 "
                       f"{s['netlist_sha256']})" for s in studies) + ".", "",
           "Each arc on the kit's index grid" + (" (or the subset of it that its study names)"
                                                 if subsets else "")
           + ", one ngspice session (one thread) "
           + ("a slew row of a run" if all(s.get("session") == "slew row" for s in studies)
              else "a run") + ", with a transient max "
           "step (and print step) of the stop time over N. The bound: every delay and "
           f"transition within a tenth of signoff's arc bound ({SHARE_PCT:g}% or "
           f"{SHARE_NS * 1e3:g} ps, the larger) of the run with 4 N. A count N meets the rules "
           "of an arc class when it keeps within that bound at every point, with no point that "
           "either run left unsettled (ngspice stopped its session), and every table keeps its "
           f"kit median within {MEDIAN_POINTS:g} point of the run at {before}, the count of the "
           "fragments made before this study, on every arc of the class in every study; a count "
           "that some arc of the class was not run at is not judged. The chosen N is the count "
           "that meets them whose runs took the least ngspice user seconds (user s at N), the "
           "least N of equal seconds. "
           f"kits/{studies[0]['kit']}.toml [transient.steps_per_stop] holds the choice.", ""]
    for study in subsets:
        for arc_name, arc in study["arcs"].items():
            out.append(f"{study['cell']} {arc_name}: slews {', '.join(f'{x:g}' for x in arc['slews'])} "
                       f"ns; loads {', '.join(f'{x:g}' for x in arc['loads'])} pF.")
        out.append("")
    out += ["| class | N | 4 N | arcs | worst / bound | arc | table | slew,load | N ns | 4 N ns | "
            "user s at N | user s at 4 N | kit median moves (points) | unsettled points |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for cls, entry in chosen.items():
        for n in sorted(entry["pairs"]):
            p = entry["pairs"][n]
            w = p["worst"]
            m = p["median"]
            out.append(f"| {cls} | {n} | {4 * n} | {p['arcs']} of {len(entry['arcs'])} | "
                       f"{w['ratio']:.3f} | {w['arc']} | {w['table']} "
                       f"| {w['point']} | {w['coarse']:.6g} | {w['fine']:.6g} | "
                       f"{p['user_s']:.0f} | {p['user_s_finer']:.0f} | {m['points']:+.3f} "
                       f"({m['arc']} {m['table']}) | {len(p['unsettled'])} |")
    stopped = [(cls, n, where, message) for cls, entry in chosen.items()
               for n, p in sorted(entry["pairs"].items())
               for where, message in sorted(p["unsettled"].items())]
    if stopped:
        out += ["", "Points that a run of a pair left unsettled (ngspice stopped the session of "
                "their slew row; the pair is not met):", "",
                "| class | N | arc and slew,load | ngspice |", "|---|---|---|---|"]
        out += [f"| {cls} | {n} | {where} | {message.rsplit(': ', 1)[-1]} |"
                for cls, n, where, message in stopped]
    arcs = {label: arc for s in studies for label, arc in _runs(s).items()}
    out += ["", "| class | arcs | chosen N | both rules met | user s at N | user s at the "
            "reference N (before) | saved |", "|---|---|---|---|---|---|---|"]
    total_n = total_f = 0.0
    for cls, entry in chosen.items():
        n, ref = str(entry["chosen"]), str(entry["reference"])
        labels = [a for a, arc in arcs.items() if arc["class"] == cls]
        user_n = sum(arcs[a]["runs"][n]["user_s"] for a in labels)
        user_f = sum(arcs[a]["runs"][ref]["user_s"] for a in labels)
        total_n, total_f = total_n + user_n, total_f + user_f
        out.append(f"| {cls} | {', '.join(labels)} | {n} | "
                   f"{'yes' if entry['met'] else 'no: N = ' + ref + ' stays'} | "
                   f"{user_n:.0f} | {user_f:.0f} ({ref}) | {1 - user_n / user_f:.0%} |")
    unmet = [cls for cls, entry in chosen.items() if not entry["met"]]
    out += ["", f"On these pads' grids the chosen counts take {total_n:.0f} s of ngspice user "
            f"time where the counts before take {total_f:.0f} s ({1 - total_n / total_f:.0%} "
            f"less; runs {runs}).", ""]
    if unmet:
        out += [f"No judged count meets both rules for {', '.join(unmet)}: "
                f"{'it keeps' if len(unmet) == 1 else 'each keeps'} the count of the fragments "
                "before the study and stands on signoff/pending (duty-drift:steps:...) with "
                "the figures above.", ""]
    for study in studies:
        out += kit_median_lines(study, chosen)
    return out


def kit_median_lines(study: dict, chosen: dict) -> list[str]:
    """Each table of the study's runs against the kit's table at the chosen count and at the
    reference (the pad's ref grid is the kit's; at ref these are the kit-median gate's figures
    where the study ran the whole grid), at the points that both runs settled."""
    kit = load_kit(study["kit"])
    info = header.read_header(kit.liberty_ref, [study["cell"]]).cell(study["cell"])
    ref = str(study["reference"])
    out = [f"## Kit median of the study's tables: {study['cell']} "
           f"{', '.join(study['arcs'])}", "",
           f"Each table of run {study['run_id']} ({study['corner']}) against the kit's at the "
           "study's grid points, at the chosen count and at the reference count.", "",
           "| arc | table | N | median % at N | reference N | median % at the reference |",
           "|---|---|---|---|---|---|"]
    for arc_name, arc in study["arcs"].items():
        n = str(chosen[arc["class"]]["chosen"])
        runs = {n: arc["runs"][n], ref: arc["runs"][ref]}
        unsettled = set(runs[n].get("failed", {})) | set(runs[ref].get("failed", {}))
        medians = table_medians(arc_name, arc | {"runs": runs}, info, unsettled)
        for table in TABLES:
            out.append(f"| {arc_name} | {table} | {n} | {medians[n][table]:.2f} | {ref} | "
                       f"{medians[ref][table]:.2f} |")
    return out + [""]


def write_report(studies: list[dict], md: Path, csv_path: Path) -> dict:
    chosen = choose_all(studies, [median_changes(s) for s in studies])
    runs = " ".join(_run_ids(studies))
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


def _numbers(text: str | None, flag: str) -> list[float] | None:
    if text is None:
        return None
    try:
        return [float(x) for x in text.split(",")]
    except ValueError:
        raise StudyError(f"{flag} {text!r}: not comma-separated numbers") from None


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m duty_drift.stepstudy")
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run")
    r.add_argument("--kit", required=True)
    r.add_argument("--cell", required=True)
    r.add_argument("--corner", default="ref")
    r.add_argument("--arc", action="append", help="an arc by its file name (OUT-PAD); all "
                   "arcs of the pad where none is given")
    r.add_argument("--slews", help="slews (ns) of the kit's grid, comma-separated; all of them "
                   "where not given")
    r.add_argument("--loads", help="loads (pF) of the kit's grid, comma-separated")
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
                a.reference, a.arc, _numbers(a.slews, "--slews"), _numbers(a.loads, "--loads"))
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

"""duty-drift command line: netlist, characterise, merge, duty. make calls these."""
from __future__ import annotations

import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import characterise as char_mod
from . import atomic, dutytable, header, liberty, netlist, sampling
from . import kit as kitmod
from . import pending as pending_mod
from .agepoint import kit_pins, load_agepoint
from .kit import ROOT, ConfigError, load_kit, load_pad

PENDING = ROOT / "signoff" / "pending"
DUTY_DIR = ROOT / "reports" / "duty"


def _args(argv):
    ap = argparse.ArgumentParser(prog="duty-drift")
    sub = ap.add_subparsers(dest="cmd", required=True)
    for name in ("netlist", "characterise"):
        p = sub.add_parser(name)
        p.add_argument("--kit", required=True)
        p.add_argument("--corner", required=True)
        p.add_argument("--cell", required=True, action="append",
                       help="pad cell; give it once per cell")
        p.add_argument("--agepoint", default=str(ROOT / "agepoints" / "default.toml"))
        p.add_argument("--prob", default="",
                       help="pin probabilities by pin name, e.g. c2p=0.3,pad=0.3")
        p.add_argument("--jobs", type=int, default=1, help="worker processes (a count)")
        if name == "characterise":
            p.add_argument("--arc", default=None,
                           help="one arc of the pad (as RELATED-PIN, e.g. OUT-PAD): its own make "
                                "target, written to liberty/<kit>/<corner>/<cell>/<arc>.lib")
            p.add_argument("--workers", type=int, default=1,
                           help="ngspice sessions that share each pass of an arc, side by "
                                "side (a count); under make, the sessions beyond the first "
                                "each take a free job slot")
            p.add_argument("--surrogate", action="store_true",
                           help="an aged corner's tables from the fit of the pad's samples "
                                "(surrogate/<kit>/<cell>.json) on its fresh fragment; pin "
                                "capacitances simulated")
    sm = sub.add_parser("sample", help="the surrogate's sampling plan of a pad: "
                        "surrogate/<kit>/<cell>.json")
    sm.add_argument("--kit", required=True)
    sm.add_argument("--cell", required=True)
    sm.add_argument("--agepoint", default=str(ROOT / "agepoints" / "default.toml"))
    sm.add_argument("--prob", default="",
                    help="pin probabilities by pin name, e.g. c2p=0.3,pad=0.3")
    sm.add_argument("--workers", type=int, default=1,
                    help="the most ngspice sessions side by side (a count); under make, the "
                         "sessions beyond the first each take a free job slot")
    sm.add_argument("--regression", action="store_true",
                    help="the kit's regression draws instead of the plan: "
                         "surrogate/<kit>/regression/<cell>.json")
    d = sub.add_parser("duty", help="duty table of each cell: reports/duty/<kit>/<cell>.csv")
    d.add_argument("--kit", required=True)
    d.add_argument("--cell", required=True, action="append",
                   help="pad cell; give it once per cell")
    d.add_argument("--corner", default="eol", help="the aged corner whose shifts are tabled")
    d.add_argument("--agepoint", default=str(ROOT / "agepoints" / "default.toml"))
    d.add_argument("--prob", default="",
                   help="pin probabilities by pin name, e.g. c2p=0.3,pad=0.3")
    d.add_argument("--out-dir", default=str(DUTY_DIR))
    s = sub.add_parser("duty-summary", help="reports/duty/summary.md from the duty tables")
    s.add_argument("--out-dir", default=str(DUTY_DIR))
    m = sub.add_parser("merge")
    m.add_argument("--kit", required=True)
    m.add_argument("--corner", required=True)
    m.add_argument("--name", required=True, help="signoff configuration name, for left-out rows")
    m.add_argument("--out", required=True)
    m.add_argument("--judged-out", default=None,
                   help="also write the library before the pending rows' parts are left out "
                        "(the kit-median gate's --judged)")
    f = sub.add_parser("fragment", help="write a characterisation record's fragment again with "
                       "this writer, its pins' logic from the pad file (no simulation)")
    f.add_argument("--record", required=True, help="build/char/<kit>/<corner>/... .json")
    i = sub.add_parser("included", help="the cells not left out of a corner's library")
    i.add_argument("--corner", required=True)
    i.add_argument("--name", required=True)
    i.add_argument("cells", nargs="+")
    return ap.parse_args(argv)


def _overrides(text: str) -> dict:
    probs = {}
    for item in filter(None, text.split(",")):
        pin, _, value = item.partition("=")
        try:
            probs[pin.strip()] = float(value)
        except ValueError:
            raise ConfigError(f"--prob: {item!r} is not pin=number") from None
    return {"probabilities": probs} if probs else {}


def _age_point(kit_name: str, agepoint: str, prob: str):
    """The age point of the file, with --prob's probabilities, each naming a pin of the kit."""
    overrides = _overrides(prob)
    pins = kit_pins(kit_name)
    for pin in overrides.get("probabilities", {}):
        if pin not in pins:
            raise ConfigError(f"--prob: no pad of kit {kit_name} has a pin {pin!r}")
    return load_agepoint(agepoint, overrides)


def fragment_path(kit_name: str, corner_name: str, cell: str, arc: str | None = None) -> Path:
    """liberty/<kit>/<corner>/<cell>.lib, or for one arc's target
    liberty/<kit>/<corner>/<cell>/<arc>.lib."""
    folder = ROOT / "liberty" / kit_name / corner_name
    return folder / f"{cell}.lib" if arc is None else folder / cell / f"{arc}.lib"


def _one(job):
    kit_name, cell, corner_name, agepoint, prob, what, arc, workers, fit = job
    kit = load_kit(kit_name)
    pad = load_pad(kit_name, cell)
    age = _age_point(kit_name, agepoint, prob)
    corner = age.corner(corner_name)
    if what == "netlist":
        path, _, shifted = char_mod.write_netlist(kit, pad, age, corner, target="netlist")
        return f"{path.relative_to(ROOT)}"
    rid = char_mod.run_id(kit_name, cell, corner_name, what)
    kit_header = header.read_header(kit.liberty_ref, [cell])
    if fit:
        char, figures = sampling.fit_char(kit, pad, age, corner, kit_header, rid)
    else:
        char, figures = char_mod.characterise(kit, pad, age, corner, kit_header, rid,
                                              None if arc is None else [arc], workers)
    saved = char_mod.save(char, figures)
    frag = fragment_path(kit_name, corner_name, cell, arc)
    atomic.write_text(frag, liberty.write_cell_fragment(char, kit_header))
    cost = figures_cost(figures)
    return (f"{frag.relative_to(ROOT)} (run {rid}; {saved.relative_to(ROOT)}; ngspice "
            f"{cost['user_s']:.0f} s user / {cost['wall_s']:.0f} s wall)")


def duty_table(kit_name: str, cell: str, corner_name: str, agepoint: str, prob: str,
               out_dir: Path) -> Path:
    """Duty and end-of-life shift of every PMOS of the cell (design review R1, R2, R3), from
    the operating points of its legal patterns at the corner's stress temperature."""
    kit = load_kit(kit_name)
    pad = load_pad(kit_name, cell)
    age = _age_point(kit_name, agepoint, prob)
    corner = age.corner(corner_name)
    if corner.lifetime_s <= 0:
        raise ConfigError(f"corner {corner_name} is fresh (lifetime 0 s): a duty table is made "
                          "at an aged corner")
    rid = char_mod.run_id(kit_name, cell, corner_name, "duty")
    prep = netlist.prepare(kit, cell)
    shifted = char_mod.shifts_for(kit, pad, prep, age, corner, "duty")
    run = shifted.run
    rows = [{"device": d.path, "model": d.model, "domain": d.domain, "vth0_v": d.vth0_v,
             "stress_vgs_v": d.stress_vgs_v, "ps": d.ps,
             "dvth_eol_mv": 1e3 * shifted.shifts_v[d.path]} for d in shifted.duties]
    header = [f"generated by duty-drift (duty-drift duty --kit {kit_name} --cell {cell} "
              f"--corner {corner_name}); do not edit",
              f"run {rid}",
              f"age_point_hash {age.hash(corner, kit.raw)}; corner {corner_name}: stress "
              f"temperature {corner.temp_k:g} K, lifetime {corner.lifetime_s:g} s",
              *(f"probability {line}" for line in dutytable.active_lines(pad, age.probabilities)),
              f"ngspice {run.user_s:.1f} s user / {run.wall_s:.1f} s wall of "
              f"{len(run.patterns)} operating points; from the run cache: "
              f"{'yes, made ' + run.made_at if run.cached else 'no'}",
              f"switch-level {run.check.digital} PMOS-pattern pairs with a digital gate agree; "
              f"{len(run.check.analog)} PMOS have a gate that is not digital in some pattern"
              + (f" ({', '.join(sorted(run.check.analog)[:20])}"
                 + (", ..." if len(run.check.analog) > 20 else "") + ")"
                 if run.check.analog else ""),
              "device: flattened instance path; domain: the bulk's supply net; vth0_v: |Vth0| "
              "and stress_vgs_v: |Vgs| from the operating points, weighted by the stressed "
              "patterns' probabilities; ps: duty of Eq. (3); dvth_eol_mv: Eq. (4) at the "
              "corner's lifetime"]
    path = Path(out_dir) / kit_name / f"{cell}.csv"
    dutytable.write(path, header, rows)
    return path


def rewrite_fragment(record: Path) -> Path:
    """The fragment of a characterisation record (build/char), written again by this writer: the
    record's tables, capacitances and run as they are; each pin's function and three_state, and
    the mode's static control pins, from the pad file as it stands (the pad's logic, no
    measurement). Its first line keeps the record's generator and run."""
    try:
        data = json.loads(Path(record).read_text())
        char = data["char"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as err:
        raise ConfigError(f"{record}: not a characterisation record ({err})") from None
    pad = load_pad(char["kit"], char["cell"])
    for pin, entry in char["pins"].items():
        for key in ("function", "three_state"):
            if key in pad.pins[pin]:
                entry[key] = pad.pins[pin][key]
    if pad.static:
        char["static"] = {pin: spec["level"] for pin, spec in pad.static.items()}
    kit = load_kit(char["kit"])
    kit_header = header.read_header(kit.liberty_ref, [char["cell"]])
    part = char.get("part")
    if part is not None and len(part) != 1:
        raise ConfigError(f"{record}: a part of {len(part)} arcs has no fragment path")
    frag = fragment_path(char["kit"], char["corner"]["name"], char["cell"],
                         None if part is None else part[0])
    atomic.write_text(frag, liberty.write_cell_fragment(char, kit_header))
    return frag


def figures_cost(figures: dict) -> dict:
    user = wall = 0.0
    for key, fig in figures.items():
        if isinstance(fig, dict) and "cost" in fig:
            for c in fig["cost"]:
                user += c["user_s"]
                wall += c["wall_s"]
    return {"user_s": user, "wall_s": wall}


def _corners() -> tuple[str, ...]:
    """The corners of the signed-off age point, agepoints/default.toml."""
    return tuple(load_agepoint().corners)


def left_out(name: str, corner: str, pending: Path | None = None) -> dict[str, str]:
    """Cells that signoff/pending (or the given list) names as NAME:liberty:CELL/CORNER/present:
    their model missed and they are left out of that corner's library."""
    return pending_mod.left_out_cells(name, corner, PENDING if pending is None else pending)


def main(argv=None) -> int:
    a = _args(argv)
    try:
        if a.cmd in ("netlist", "characterise"):
            arc = getattr(a, "arc", None)
            workers = getattr(a, "workers", 1)
            fit = getattr(a, "surrogate", False)
            if fit and arc is not None:
                raise ConfigError("--surrogate writes a whole pad: no --arc")
            jobs = [(a.kit, c, a.corner, a.agepoint, a.prob, a.cmd, arc, workers, fit)
                    for c in a.cell]
            if a.jobs < 1:
                raise ConfigError("--jobs is a count of at least 1")
            if workers < 1:
                raise ConfigError("--workers is a count of at least 1")
            if arc is not None and len(a.cell) != 1:
                raise ConfigError("--arc names an arc of one cell: give --cell once")
            if a.jobs == 1:                 # one worker: this process
                for job in jobs:
                    print(_one(job))
            else:
                with ProcessPoolExecutor(max_workers=min(a.jobs, len(jobs))) as pool:
                    for line in pool.map(_one, jobs):
                        print(line)
        elif a.cmd == "sample":
            if a.workers < 1:
                raise ConfigError("--workers is a count of at least 1")
            kit = load_kit(a.kit)
            pad = load_pad(a.kit, a.cell)
            age = _age_point(a.kit, a.agepoint, a.prob)
            rid = char_mod.run_id(a.kit, a.cell, "sample")
            if a.regression:
                text, figures = sampling.sample_regression(kit, pad, age, rid, a.workers)
                out = sampling.regression_path(a.kit, a.cell)
            else:
                text, figures = sampling.sample(kit, pad, age, rid, a.workers)
                out = sampling.samples_path(a.kit, a.cell)
            atomic.write_text(out, text)
            user = sum(c["user_s"] for c in figures["cost"])
            wall = sum(c["wall_s"] for c in figures["cost"])
            print(f"{out.relative_to(ROOT)} (run {rid}; {len(figures['cost'])} sessions; ngspice "
                  f"{user:.0f} s user / {wall:.0f} s wall)")
        elif a.cmd == "duty":
            for cell in a.cell:
                print(duty_table(a.kit, cell, a.corner, a.agepoint, a.prob, Path(a.out_dir)))
        elif a.cmd == "duty-summary":
            out = Path(a.out_dir)
            tables = sorted(out.glob("*/*.csv"))
            if not tables:
                raise ConfigError(f"no duty tables under {out}")
            atomic.write_text(out / "summary.md", "\n".join(dutytable.summary_lines(tables)))
            print(out / "summary.md")
        elif a.cmd == "fragment":
            print(rewrite_fragment(Path(a.record)))
        elif a.cmd == "included":
            left = left_out(a.name, a.corner)
            kept = [c for c in a.cells if c not in left]
            if not kept:
                raise ConfigError(f"every cell of {a.corner} is left out")
            print(",".join(kept))
        elif a.cmd == "merge":
            folder = ROOT / "liberty" / a.kit / a.corner
            frags = sorted(folder.glob("*.lib"))
            part_folders = sorted(d for d in folder.glob("*") if d.is_dir())
            if not frags and not part_folders:
                raise ConfigError(f"no fragments in {folder.relative_to(ROOT)}")
            left = left_out(a.name, a.corner)
            texts = {f.stem: f.read_text() for f in frags if f.stem not in left}
            for d in part_folders:          # one fragment an arc (design review R9)
                if d.name in texts:
                    raise ConfigError(f"{d.relative_to(ROOT)}: cell {d.name} has a whole "
                                      "fragment besides its parts")
                parts = sorted(d.glob("*.lib"))
                if not parts:
                    raise ConfigError(f"{d.relative_to(ROOT)}: no part fragments")
                if d.name not in left:
                    texts[d.name] = liberty.combine_parts([f.read_text() for f in parts],
                                                          str(d.relative_to(ROOT)))
            for cell, why in left.items():
                print(f"left out of {a.corner}: {cell} ({why})")
            for part in pending_mod.kept_against_ref(a.corner, PENDING, _corners()):
                if part.cell not in texts or not liberty.count_arcs(
                        texts[part.cell], part.cell, part.related_pin, part.pin,
                        part.timing_type, f"liberty/{a.kit}/{a.corner}/{part.cell}.lib"):
                    continue                 # the corner's fragment does not write the arc
                raise ConfigError(f"{a.corner} keeps {part.cell} {part.related_pin}->{part.pin} "
                                  f"{part.timing_type}, which ref leaves out ({part.label}): "
                                  f"a pending row duty-drift:liberty:{part.cell}/{a.corner}/"
                                  f"{part.related_pin}-{part.pin}/{part.timing_type} leaves it "
                                  "out with the ref figure as its reason")
            if a.judged_out:
                whole = list(texts.values())
                if not whole:
                    raise ConfigError(f"every fragment of {a.corner} is left out")
                atomic.write_text(Path(a.judged_out), liberty.merge(
                    whole, f"{a.kit.replace('-', '_')}_pads_{a.corner}_judged"))
            others = {f.stem for f in (kitmod.ROOT / "pads").glob("*/*.toml")
                      if f.parent.name != a.kit}
            for part in pending_mod.left_out_parts(a.corner, PENDING, _corners()):
                if part.cell in others:
                    continue                 # a row of another kit's pad
                if part.cell not in texts:
                    raise ConfigError(f"pending row for {part.label} at {a.corner}: "
                                      "no such fragment in the library")
                texts[part.cell] = liberty.drop_part(
                    texts[part.cell], part.cell, part.related_pin, part.pin, part.timing_type,
                    part.table, f"liberty/{a.kit}/{a.corner}/{part.cell}.lib")
                print(f"left out of {a.corner}: {part.label} ({part.reason})")
            texts = list(texts.values())
            if not texts:
                raise ConfigError(f"every fragment of {a.corner} is left out")
            out = Path(a.out)
            atomic.write_text(out, liberty.merge(texts,
                                                 f"{a.kit.replace('-', '_')}_pads_{a.corner}"))
            print(out)
    except Exception as err:            # every failure is an error with its message
        print(f"duty-drift {a.cmd}: {type(err).__name__}: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

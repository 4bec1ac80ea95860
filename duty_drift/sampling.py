"""The surrogate's ngspice runs and the Liberty of an aged corner from the fit (architecture
section 9): `duty-drift sample` simulates a pad's sampling plan (surrogate.draw_train,
surrogate.draw_lifetimes, surrogate.draw_heldout), one ngspice session a shift vector and arc,
on the end-of-life netlist whose shift sources each session sets by alter; `duty-drift
characterise --surrogate` writes a corner's fragment with the tables of the fit
(surrogate.aged_tables at the corner's group scales) and pin capacitances simulated on the
corner's own netlist.

The sessions accept a transient's operating point that ngspice solves by gmin stepping after a
singular-matrix warning (characterise.run_measured, op_stepping), as the operating-point decks
do: with the shift sources set by alter, such warnings came at some vectors (first at training
vector 12 of sg13g2_IOPadInOut30mA's c2p -> pad, "check node
v.xdut.vdvth_xgatedec.xngate_levelup.xp_i_inv#branch", and at vector 14 of
sg13g2_IOPadTriOut16mA's disable arc), where the netlist's own values solve without them. Each
measurement still checks that the pad starts settled at its rail, so an operating point in the
wrong state of a level shifter's latch is an error. The sample file counts the sessions that
needed stepping."""
from __future__ import annotations

import hashlib
from dataclasses import dataclass
from pathlib import Path

from . import atomic, characterise as char_mod, header, jobslots, liberty, netlist, progress
from . import surrogate
from .agepoint import AgePoint, Corner
from .kit import ROOT, Kit, Pad

SAMPLES_DIR = ROOT / "surrogate"
# run folders of the sample target: .../<corner>/characterise/surrogate
PART = "surrogate"
AGED_CORNER = "eol"           # the corner whose shifts span the groups and whose netlist is sampled


def _shown(path: Path) -> str:
    """A path as an error names it: from the project's root where it lies under it."""
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def samples_path(kit_name: str, cell: str) -> Path:
    return SAMPLES_DIR / kit_name / f"{cell}.json"


def fresh_fragment_path(kit_name: str, cell: str) -> Path:
    return ROOT / "liberty" / kit_name / "fresh" / f"{cell}.lib"


def sample_netlist_path(cell: str) -> Path:
    return char_mod.BUILD / "netlists" / "_surrogate" / f"{cell}.sp"


# Not sampled: disable arcs. Each kit's disable arc is left out of the ref library by the
# kit-median gate, so of every aged one (pending.FOLLOW_REF).
NOT_SAMPLED = ("three_state_disable",)


def sampled_arcs(pad: Pad) -> list[dict]:
    return [a for a in pad.arcs if a["timing_type"] not in NOT_SAMPLED]


def _session(job) -> tuple:
    (kit, pad, arc, prep, nl, corner, th, points, folder, c_pad, shifts, key) = job
    pts = [char_mod.Point(s, c) for s, c in points]
    slug, which, j, _ = key
    shown = progress.session_progress(pad.cell, f"{slug} {which} {j}", len(pts))
    try:
        vals = char_mod.sweep(kit, pad, arc, prep, nl, corner, th, pts, folder, c_pad,
                              on_line=shown.line, shift_vectors=[shifts], op_stepping=True)
        shown.finish(vals["_cost"]["user_s"])
    finally:
        shown.close()
    cost = vals.pop("_cost")
    return key, {(s, c): v for (_, s, c), v in vals.items()}, cost


def regression_path(kit_name: str, cell: str) -> Path:
    return SAMPLES_DIR / kit_name / "regression" / f"{cell}.json"


@dataclass(frozen=True)
class Shared:
    """What every session of a pad's samples shares."""
    plan: surrogate.Plan
    corner: Corner
    fresh_text: str          # the fresh fragment: its grid, d0 and run
    fresh_cell: object       # header.CellInfo of the fresh fragment
    th: object               # measure.Thresholds of the kit's header
    prep: netlist.Prepared
    groups: list
    netlist: Path            # the end-of-life netlist that each session alters


def _prepared(kit: Kit, pad: Pad, age: AgePoint) -> Shared:
    """The plan, the eol corner, the fresh fragment, thresholds, the prepared netlist, the
    groups and the sessions' netlist of a pad's samples."""
    plan = surrogate.plan_of(kit.raw.get("surrogate"), f"kits/{kit.name}.toml")
    corner = age.corner(AGED_CORNER)
    if corner.lifetime_s <= 0:
        raise surrogate.SurrogateError(f"corner {AGED_CORNER} has no lifetime")
    fresh_path = fresh_fragment_path(kit.name, pad.cell)
    fresh_text = fresh_path.read_text() if fresh_path.is_file() else None
    if fresh_text is None:
        raise surrogate.SurrogateError(f"{_shown(fresh_path)}: no fresh fragment "
                                       "(the grid and d0 of the fit)")
    fresh_cell = header.header_from_text(fresh_text, str(fresh_path), [pad.cell]).cell(pad.cell)
    kit_header = header.read_header(kit.liberty_ref, [pad.cell])
    th = char_mod.thresholds(kit_header)
    prep = netlist.prepare(kit, pad.cell)
    shifted = char_mod.shifts_for(kit, pad, prep, age, corner, "characterise", PART)
    groups = surrogate.groups_of(shifted.duties, shifted.shifts_v, kit.supplies)
    nl = sample_netlist_path(pad.cell)
    atomic.write_text(nl, netlist.render(prep, shifted.shifts_v, [
        f"{pad.cell}, kit {kit.name}: the end-of-life netlist of the surrogate's sessions "
        f"(duty-drift sample), generated by duty-drift; do not edit",
        f"age_point_hash {age.hash(corner, kit.raw)}; each session sets its shift vector by "
        "alter"]))
    return Shared(plan, corner, fresh_text, fresh_cell, th, prep, groups, nl)


def _run(kit: Kit, pad: Pad, arcs: list[tuple[dict, list]], shared: Shared, workers: int
         ) -> tuple[list, list]:
    """One session a (arc, set, vector): arcs pairs each arc with its (set, vector, scales,
    points); returns the rows and each session's cost. At most `workers` sessions run side by
    side, under make as its job slots allow (jobslots.run_each); each session ended prints a
    progress line (progress.SampleProgress)."""
    corner, th, prep, groups, nl = (shared.corner, shared.th, shared.prep, shared.groups,
                                    shared.netlist)
    jobs = []
    for arc, vectors in arcs:
        slug = char_mod.arc_slug(arc)
        for which, j, scales, points in vectors:
            folder = char_mod.run_folder(kit.name, pad.cell, corner.name,
                                         f"{slug}-{which.replace('/', '-')}{j}", part=PART)
            jobs.append((kit, pad, arc, prep, nl, corner, th, points, folder, None,
                         surrogate.vector_shifts(groups, scales), (slug, which, j, scales)))
    shown = progress.SampleProgress(pad.cell, len(jobs), sum(len(job[7]) for job in jobs))
    done = jobslots.run_each(_session, jobs, workers,
                             on_done=lambda job, got: shown.session_done(len(job[7]),
                                                                         got[2]["user_s"]))
    rows, cost = [], []
    for (slug, which, j, scales), values, c in done:
        cost.append(c)
        for (s, load), v in values.items():
            rows.append(surrogate.Row(which, slug, j, tuple(scales), s, load,
                                      {name: round(v[name], 6) for name in surrogate.TABLES}))
    return rows, cost


def _grid(fresh_cell, arc: dict) -> tuple[list[float], list[float]]:
    t = fresh_cell.table(arc["related_pin"], arc["pin"], "cell_rise", arc["timing_type"])
    return [float(v) for v in t.index_1], [float(v) for v in t.index_2]


def _text(kit: Kit, pad: Pad, rid: str, shared: Shared, arcs: dict, rows: list, cost: list,
          path: Path, generator: str, regression: bool = False) -> str:
    samples = surrogate.Samples(str(path), kit.name, pad.cell, rid,
                                liberty.fragment_run_id(shared.fresh_text), shared.groups, arcs,
                                rows)
    ngspice = {"sessions": len(cost), "from_run_cache": sum(1 for c in cost if c["cached"]),
               "user_s": round(sum(c["user_s"] for c in cost), 1),
               "wall_s": round(sum(c["wall_s"] for c in cost), 1),
               "transients": sum(c["points"] for c in cost),
               "sessions_op_stepped": sum(1 for c in cost if c["op_stepped"]),
               "op_steppings": sum(c["op_stepped"] for c in cost)}
    return surrogate.samples_text(samples, generator, ngspice, regression)


def _arc_record(arc: dict) -> dict:
    return {k: arc[k] for k in ("related_pin", "pin", "timing_type", "timing_sense")}


def sample(kit: Kit, pad: Pad, age: AgePoint, rid: str, workers: int = 1) -> tuple[str, dict]:
    """Run the pad's sampling plan; returns the sample file's text and the cost figures."""
    shared = _prepared(kit, pad, age)
    plan, fresh_cell, groups = shared.plan, shared.fresh_cell, shared.groups
    arcs, work = {}, []
    for arc in sampled_arcs(pad):
        i1, i2 = _grid(fresh_cell, arc)
        arcs[char_mod.arc_slug(arc)] = _arc_record(arc)
        draws = {"train": surrogate.draw_train(plan, len(groups), i1, i2)
                 + surrogate.draw_lifetimes(plan, len(groups), i1, i2),
                 "heldout": surrogate.draw_heldout(plan, len(groups), i1, i2)}
        work.append((arc, [(which, j, scales, points) for which, vectors in draws.items()
                           for j, (scales, points) in enumerate(vectors)]))
    rows, cost = _run(kit, pad, work, shared, workers)
    generator = f"duty-drift sample --kit {kit.name} --cell {pad.cell}"
    return (_text(kit, pad, rid, shared, arcs, rows, cost, samples_path(kit.name, pad.cell),
                  generator), {"cost": cost})


def sample_regression(kit: Kit, pad: Pad, age: AgePoint, rid: str, workers: int = 1
                      ) -> tuple[str, dict]:
    """Run the kit's regression draws (surrogate.regression_of) on the pad's sampled arcs;
    returns the regression file's text and the cost figures. A draw that names a cell or arc
    that does not exist is an error."""
    shared = _prepared(kit, pad, age)
    plan, fresh_cell, groups = shared.plan, shared.fresh_cell, shared.groups
    draws = surrogate.regression_of(kit.raw.get("surrogate"), plan, f"kits/{kit.name}.toml")
    slugs = {char_mod.arc_slug(a) for a in sampled_arcs(pad)}
    for d in draws:
        named = [(d.cell, d.arc)] if not d.seeds else [(lo.cell, lo.arc) for lo in d.left_out]
        for cell, slug in named:
            if cell == pad.cell and slug not in slugs:
                raise surrogate.SurrogateError(f"regression {d.name}: {cell} has no sampled arc "
                                               f"{slug} ({', '.join(sorted(slugs))})")
    arcs, work = {}, []
    for arc in sampled_arcs(pad):
        slug = char_mod.arc_slug(arc)
        i1, i2 = _grid(fresh_cell, arc)
        vectors = [v for d in draws for v in surrogate.regression_vectors(
            d, plan, pad.cell, slug, len(groups), i1, i2)]
        if vectors:
            arcs[slug] = _arc_record(arc)
            work.append((arc, vectors))
    if not work:
        raise surrogate.SurrogateError(f"{pad.cell}: no regression draw names it")
    rows, cost = _run(kit, pad, work, shared, workers)
    generator = f"duty-drift sample --kit {kit.name} --cell {pad.cell} --regression"
    return (_text(kit, pad, rid, shared, arcs, rows, cost,
                  regression_path(kit.name, pad.cell), generator, regression=True),
            {"cost": cost})


def fit_char(kit: Kit, pad: Pad, age: AgePoint, corner: Corner, kit_header, rid: str
             ) -> tuple[dict, dict]:
    """A corner's characterisation record from the fit: the arcs' tables on the fresh grid at
    the corner's group scales, the pins' capacitances simulated on the corner's netlist."""
    if corner.lifetime_s <= 0:
        raise surrogate.SurrogateError(f"corner {corner.name} is fresh: its tables are simulated")
    spath = samples_path(kit.name, pad.cell)
    samples = surrogate.load_samples(spath)
    fresh_path = fresh_fragment_path(kit.name, pad.cell)
    _, fresh = surrogate.fresh_for(samples, fresh_path, _shown(fresh_path))
    nl, prep, shifted = char_mod.write_netlist(kit, pad, age, corner)
    scales = surrogate.group_scales(samples.groups, shifted.shifts_v,
                                    f"{pad.cell} corner {corner.name}")
    fits = surrogate.fit_cell(samples, fresh)
    aged = surrogate.aged_tables(fits, fresh, scales)
    pins = char_mod.pin_entries(kit, pad, kit_header, prep, nl, corner,
                                char_mod.thresholds(kit_header))
    arcs_out = []
    for arc in sampled_arcs(pad):
        slug = char_mod.arc_slug(arc)
        if slug not in samples.arcs:
            raise surrogate.SurrogateError(f"{_shown(spath)}: no samples of arc {slug}")
        t = fresh[slug]["cell_rise"]
        arcs_out.append({k: arc[k] for k in ("related_pin", "pin", "timing_sense", "timing_type")}
                        | {"index_1": t.index_1, "index_2": t.index_2, "tables": aged[slug]})
    char = char_mod.char_record(kit, pad, age, corner, rid, pins, arcs_out,
                                f" --surrogate (tables from the fit of samples run "
                                f"{samples.run_id} on fresh run {samples.fresh_run_id})")
    figures = {"surrogate": {"samples": _shown(spath),
                             "samples_sha256": surrogate.samples_sha256(spath),
                             "samples_run_id": samples.run_id,
                             "fresh_run_id": samples.fresh_run_id,
                             "groups": [g.name for g in samples.groups],
                             "scales": scales},
               "netlist_sha256": hashlib.sha256(nl.read_bytes()).hexdigest()[:16]}
    return char, figures

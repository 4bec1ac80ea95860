"""Kit-median accuracy gate: own fresh `ref` tables against the kit's shipped tables.

For every cell, timing arc and table (cell_rise, cell_fall, rise_transition,
fall_transition) the own table is evaluated at the kit's grid points (looked up with
tables.lookup where the grids differ) and the relative error |own - kit| / kit is taken.
The gate is on medians: per table, and per arc class pooled over cells (delay =
cell_rise + cell_fall, transition = rise_transition + fall_transition). Every median must
be <= the limit (reference_plain_pct of the specification; the Makefile passes 25).

Arcs are matched by (related_pin, pin, timing_type, when), the when compared after
header.normal_when. With own_arcs_only (a cell characterised in one mode, as one drive mode
of the sky130 gpiov2) only the own library's arcs are judged, each must match a kit arc, and
the kit's arcs that the own library lacks are counted as not compared, never judged.

Anything that keeps the comparison from being made in full is an error (exit 2), never a
pass: an own or kit file missing or garbled, a cell, arc or table missing on either
side (of the own arcs, with own_arcs_only), a scalar table (one value, no grid) where a
table is to be compared, a kit value <= 0, or nothing to compare. With --judged (the own
library before merge left the pending rows' parts out) every left-out arc is compared too, and
a pending row whose arc meets the limit is stale, an error: a part stands out of the library
only while it misses.

    python -m duty_drift.kitmedian --own FILE --kit FILE --cells A,B --limit-pct 25
        [--csv OUT] [--own-arcs-only] [--pending FILE] [--judged FILE]
"""

from __future__ import annotations

import argparse
import csv
import io
import math
import sys
from dataclasses import dataclass, field
from types import SimpleNamespace

import numpy as np

from . import atomic, pending
from .header import TABLE_NAMES, CellInfo, LibertyReadError, normal_when, read_header
from .tables import lookup

ARC_CLASSES = {"delay": ("cell_rise", "cell_fall"),
               "transition": ("rise_transition", "fall_transition")}
# Classes by timing_type, pooled over every table of such arcs (where the cells have them).
TIMING_CLASSES = {"combinational": "combinational", "enable": "three_state_enable",
                  "disable": "three_state_disable"}


class KitMedianError(Exception):
    """The comparison cannot be made in full."""


@dataclass
class TableResult:
    cell: str
    arc: str            # "related_pin->pin" (with timing_type when not combinational)
    table: str
    errors: np.ndarray  # relative errors at the kit's grid points
    timing_type: str = "combinational"

    @property
    def name(self) -> str:
        return f"{self.cell} {self.arc} {self.table}"

    @property
    def n(self) -> int:
        return int(self.errors.size)

    @property
    def median(self) -> float:
        return float(np.median(self.errors))

    @property
    def max(self) -> float:
        return float(np.max(self.errors))


@dataclass
class ClassResult:
    arc_class: str
    errors: np.ndarray

    @property
    def name(self) -> str:
        return f"{self.arc_class} (pooled)"

    @property
    def n(self) -> int:
        return int(self.errors.size)

    @property
    def median(self) -> float:
        return float(np.median(self.errors))

    @property
    def max(self) -> float:
        return float(np.max(self.errors))


@dataclass
class KitMedianResult:
    limit_pct: float
    tables: list[TableResult] = field(default_factory=list)
    classes: list[ClassResult] = field(default_factory=list)
    left_out: list[tuple[str, str]] = field(default_factory=list)   # (part, reason)
    # own_arcs_only: (cell, number of kit arcs with tables that the own library lacks)
    not_compared: list[tuple[str, int]] = field(default_factory=list)
    # with a judged library: the left-out tables' own errors (their figures), judged only for
    # whether the row that leaves them out is due (judge_left_out)
    left_out_tables: list[TableResult] = field(default_factory=list)

    @property
    def worst(self) -> TableResult | ClassResult | None:
        """Largest median; ties go to a table before a class, then to the first name; None when
        every table is left out."""
        rows = [(r.median, 0, r.name, r) for r in self.tables]
        rows += [(r.median, 1, r.name, r) for r in self.classes]
        return min(rows, key=lambda t: (-t[0], t[1], t[2]))[3] if rows else None

    @property
    def passed(self) -> bool:
        return all(r.median * 100.0 <= self.limit_pct for r in [*self.tables, *self.classes])

    def verdict_line(self) -> str:
        worst = self.worst
        word = "PASS" if self.passed else "FAIL"
        if worst is None:
            return (f"kit median: {word} (every table left out, each row due: "
                    f"{len(self.left_out_tables)} tables judged)")
        return f"kit median: {word} (worst {worst.name} {worst.median * 100:.2f}%)"


def _arc_label(related_pin: str, pin: str, timing_type: str | None, when: str | None) -> str:
    label = f"{related_pin}->{pin}"
    if timing_type not in (None, "combinational"):
        label += f" {timing_type}"
    if when:
        label += f" when {when}"
    return label


def _arc_map(cell: CellInfo) -> dict[tuple, object]:
    """Arcs by (related_pin, pin, timing_type, normal_when(when))."""
    out = {}
    for arc in cell.arcs:
        key = (arc.related_pin, arc.pin, arc.timing_type or "combinational",
               normal_when(arc.when))
        if key in out:
            raise KitMedianError(f"{cell.source}: cell {cell.name} has arc "
                                 f"{_arc_label(*key)} twice")
        out[key] = arc
    return out


def table_errors(index_1, index_2, values, kit, where: str) -> np.ndarray:
    """Relative errors of an own table, given as its indices and values, at the kit table's
    grid points (as the gate takes them)."""
    own = SimpleNamespace(index_1=np.asarray(index_1, dtype=float),
                          index_2=np.asarray(index_2, dtype=float),
                          values=np.asarray(values, dtype=float))
    if own.values.shape != (own.index_1.size, own.index_2.size):
        raise KitMedianError(f"{where}: values of shape {own.values.shape} on a "
                             f"{own.index_1.size} x {own.index_2.size} grid")
    return _table_errors(own, kit, where)


def _table_errors(own, kit, where: str) -> np.ndarray:
    for side, table in (("own", own), ("kit", kit)):
        if getattr(table, "is_scalar", False) or 0 in (table.index_1.size, table.index_2.size):
            raise KitMedianError(f"{where}: the {side} table is scalar (one value, no "
                                 f"index_1/index_2); a scalar table is not compared")
    if np.any(kit.values <= 0):
        i, j = np.argwhere(kit.values <= 0)[0]
        raise KitMedianError(f"{where}: kit value {kit.values[i, j]} <= 0 at "
                             f"({kit.index_1[i]}, {kit.index_2[j]}); relative error undefined")
    same_grid = (own.index_1.shape == kit.index_1.shape and own.index_2.shape == kit.index_2.shape
                 and np.allclose(own.index_1, kit.index_1, rtol=1e-9, atol=0)
                 and np.allclose(own.index_2, kit.index_2, rtol=1e-9, atol=0))
    if same_grid:
        own_at_kit = own.values
    else:
        own_at_kit = np.array([[lookup(own.index_1, own.index_2, own.values, x1, x2)
                                for x2 in kit.index_2] for x1 in kit.index_1])
    errors = np.abs(own_at_kit - kit.values) / kit.values
    if not np.all(np.isfinite(errors)):
        raise KitMedianError(f"{where}: non-finite relative error")
    return errors.reshape(-1)


def compare(own_lib_path: str, kit_lib_path: str, cells, limit_pct: float = 25.0,
            left_out=(), own_arcs_only: bool = False,
            judged_lib_path: str | None = None) -> KitMedianResult:
    """Compare own tables with the kit's for the named cells; raises KitMedianError.
    left_out: pending.Part rows of this corner; their arcs or tables must be absent from the
    own library (merge left them out) and present in the kit's; they are listed, not judged.
    own_arcs_only: judge the own library's arcs only (a cell characterised in one mode); each
    must match a kit arc, and the kit's arcs with tables that the own library lacks are
    counted in result.not_compared, not judged.
    judged_lib_path: the own library before merge left the pending rows' parts out (the cells'
    whole fragments): each left-out arc's tables are compared there too, and the row is due
    only if the arc misses (one of its tables' medians past the limit; a row naming one table:
    that table): a row whose arc meets the limit is stale, an error. With own_arcs_only a row
    names the judged library's arc, with its when; without a judged library it must name one
    kit arc."""
    cells = [c for c in cells]
    if not cells:
        raise KitMedianError("no cell named")
    if len(set(cells)) != len(cells):
        raise KitMedianError(f"a cell is named twice: {cells}")
    if not (isinstance(limit_pct, (int, float)) and math.isfinite(limit_pct) and limit_pct > 0):
        raise KitMedianError(f"limit {limit_pct!r} % is not a positive number")
    try:
        own_lib = read_header(own_lib_path, cells)
        kit_lib = read_header(kit_lib_path, cells)
        judged_lib = read_header(judged_lib_path, cells) if judged_lib_path else None
    except LibertyReadError as exc:
        raise KitMedianError(str(exc)) from exc
    try:
        same_units = (own_lib.time_unit_s == kit_lib.time_unit_s
                      and own_lib.capacitance_unit_f == kit_lib.capacitance_unit_f)
    except LibertyReadError as exc:
        raise KitMedianError(str(exc)) from exc
    if not same_units:
        raise KitMedianError(f"{own_lib_path} and {kit_lib_path} differ in time or capacitance unit")

    result = KitMedianResult(limit_pct=float(limit_pct))
    listed = {}
    for part in left_out:
        if part.cell not in cells:
            continue
        for table_name in ([part.table] if part.table else TABLE_NAMES):
            listed[(part.cell, part.related_pin, part.pin, part.timing_type, table_name)] = part
    for cell_name in cells:
        own_arcs = _arc_map(own_lib.cell(cell_name))
        kit_arcs = _arc_map(kit_lib.cell(cell_name))
        judged_arcs = _arc_map(judged_lib.cell(cell_name)) if judged_lib else {}
        keys = kit_arcs.keys() | own_arcs.keys()
        if own_arcs_only:
            unmatched = sorted(own_arcs.keys() - kit_arcs.keys(), key=str)
            if unmatched:
                raise KitMedianError(f"cell {cell_name} arc {_arc_label(*unmatched[0])}: the own "
                                     f"arc matches no arc of the kit's Liberty {kit_lib_path}")
            # arcs named by a pending row are listed as left out, the others counted: the
            # judged library's arc (with its when), else the one kit arc of that name
            pending_arcs = set()
            for named in {p[:4] for p in listed if p[0] == cell_name}:
                found = [k for k in (judged_arcs if judged_lib else kit_arcs)
                         if (cell_name, *k[:3]) == named]
                if len(found) != 1:
                    raise KitMedianError(f"cell {cell_name}: the pending row for "
                                         f"{_arc_label(*named[1:], None)} names {len(found)} "
                                         f"arcs of the {'judged' if judged_lib else 'kit'} "
                                         "Liberty, not one")
                pending_arcs |= set(found)
            kit_only = [k for k in kit_arcs.keys() - own_arcs.keys() - pending_arcs
                        if kit_arcs[k].tables]
            result.not_compared.append((cell_name, len(kit_only)))
            keys = own_arcs.keys() | pending_arcs
        for key in sorted(keys, key=str):
            label = _arc_label(*key)
            for table_name in TABLE_NAMES:
                where = f"cell {cell_name} arc {label} {table_name}"
                kit_arc, own_arc = kit_arcs.get(key), own_arcs.get(key)
                kit_table = kit_arc.tables.get(table_name) if kit_arc else None
                own_table = own_arc.tables.get(table_name) if own_arc else None
                part = listed.pop((cell_name, key[0], key[1], key[2], table_name), None)
                if part is not None:
                    if own_table is not None:
                        raise KitMedianError(f"{where}: left out by the pending list, yet in "
                                             f"the own Liberty {own_lib_path}")
                    if kit_table is None:
                        raise KitMedianError(f"{where}: left out by the pending list, but the "
                                             f"kit's Liberty has no such table")
                    result.left_out.append((f"{cell_name} {label} {table_name}", part.reason))
                    if judged_lib is not None:
                        judged = judged_arcs.get(key)
                        judged_table = judged.tables.get(table_name) if judged else None
                        if judged_table is None:
                            raise KitMedianError(f"{where}: left out by the pending list, and "
                                                 f"missing in the judged Liberty "
                                                 f"{judged_lib_path}")
                        result.left_out_tables.append(TableResult(
                            cell=cell_name, arc=label, table=table_name,
                            errors=_table_errors(judged_table, kit_table, where),
                            timing_type=key[2]))
                    continue
                if kit_table is None and own_table is None:
                    continue
                if kit_table is not None and kit_table.is_scalar:
                    raise KitMedianError(f"{where}: the kit's table is scalar (one value, no "
                                         f"index_1/index_2); a scalar table is not compared")
                if kit_table is None:
                    raise KitMedianError(f"{where}: missing in the kit's Liberty {kit_lib_path}")
                if own_table is None:
                    raise KitMedianError(f"{where}: missing in the own Liberty {own_lib_path}")
                result.tables.append(TableResult(cell=cell_name, arc=label, table=table_name,
                                                 errors=_table_errors(own_table, kit_table, where),
                                                 timing_type=key[2]))
    if judged_lib is not None:
        judge_left_out(result, left_out, cells)
    if listed:
        part = next(iter(listed.values()))
        raise KitMedianError(f"pending row for {part.label}: no such arc or table in the kit's "
                             f"Liberty {kit_lib_path}")
    if not result.tables and not result.left_out_tables:
        raise KitMedianError(f"no table to compare for cells {cells}")
    order = {c: k for k, c in enumerate(cells)}
    result.tables.sort(key=lambda r: (order[r.cell], r.arc, TABLE_NAMES.index(r.table)))
    for arc_class, members in class_members(result.tables):
        if not members:
            # a class without tables is an error, unless every table is left out (and judged)
            if arc_class in ARC_CLASSES and result.tables:
                raise KitMedianError(f"no {arc_class} table "
                                     f"({' + '.join(ARC_CLASSES[arc_class])}) to compare")
            continue
        result.classes.append(ClassResult(arc_class=arc_class,
                                          errors=np.concatenate([r.errors for r in members])))
    return result


def judge_left_out(result: KitMedianResult, left_out, cells) -> None:
    """Each pending row that leaves a part out is due: the arc misses the limit (one of its
    tables' medians past it), or the one table the row names does. A stale row is an error."""
    limit = result.limit_pct / 100
    for part in left_out:
        if part.cell not in cells:
            continue
        judged = [r for r in result.left_out_tables
                  if r.cell == part.cell
                  and r.arc.split(" ")[0] == f"{part.related_pin}->{part.pin}"
                  and r.timing_type == part.timing_type
                  and (part.table is None or r.table == part.table)]
        if not judged:
            continue             # reported by the caller as no such arc or table
        if not any(r.median > limit for r in judged):
            worst = max(judged, key=lambda r: r.median)
            raise KitMedianError(f"pending row for {part.label}: the part meets the limit in "
                                 f"the judged Liberty (worst {worst.table} "
                                 f"{worst.median * 100:.2f}%), the row is stale")


def class_members(tables: list[TableResult]) -> list[tuple[str, list[TableResult]]]:
    """The tables of each arc class: ARC_CLASSES by table name, then TIMING_CLASSES by
    timing_type (a class may have none)."""
    out = [(name, [r for r in tables if r.table in names]) for name, names in ARC_CLASSES.items()]
    out += [(name, [r for r in tables if r.timing_type == tt])
            for name, tt in TIMING_CLASSES.items()]
    return out


def report_lines(result: KitMedianResult) -> list[str]:
    rows = [(r.cell, r.arc, r.table, r.n, r.median, r.max) for r in result.tables]
    rows += [("(all)", "(all)", r.name, r.n, r.median, r.max) for r in result.classes]
    widths = [max(len(str(row[k])) for row in rows + [("cell", "arc", "table")]) for k in range(3)]
    head = (f"{'cell':<{widths[0]}}  {'arc':<{widths[1]}}  {'table':<{widths[2]}}  "
            f"{'n':>4}  {'median %':>9}  {'max %':>9}")
    lines = [head]
    for cell, arc, table, n, median, worst in rows:
        lines.append(f"{cell:<{widths[0]}}  {arc:<{widths[1]}}  {table:<{widths[2]}}  "
                     f"{n:>4}  {median * 100:>9.2f}  {worst * 100:>9.2f}")
    by_reason: dict[str, list[str]] = {}
    for part, reason in result.left_out:
        by_reason.setdefault(reason, []).append(part)
    for reason, parts in by_reason.items():
        # with a judged library each left-out table is judged for its row only (below)
        word = "in the gate" if not result.left_out_tables else "in the gate's verdict"
        lines.append(f"left out (signoff/pending), not judged {word}: {', '.join(parts)}: "
                     f"{reason}")
    for r in result.left_out_tables:
        lines.append(f"left out, its row due: {r.name} median {r.median * 100:.2f}% "
                     f"max {r.max * 100:.2f}% (n {r.n})")
    for arc_class, members in class_members(result.left_out_tables):
        if members:
            errors = np.concatenate([r.errors for r in members])
            lines.append(f"left out, pooled: {arc_class} median {np.median(errors) * 100:.2f}% "
                         f"max {np.max(errors) * 100:.2f}% (n {errors.size})")
    for cell, count in result.not_compared:
        lines.append(f"not compared (own arcs only): {cell}: {count} kit arcs that the own "
                     f"Liberty lacks")
    lines.append(f"limit: every median <= {result.limit_pct:g}%")
    lines.append(result.verdict_line())
    return lines


def write_csv(result: KitMedianResult, path: str) -> None:
    handle = io.StringIO()
    writer = csv.writer(handle)
    writer.writerow(["cell", "arc", "table", "n", "median_pct", "max_pct", "limit_pct", "pass"])
    for r in result.tables:
        writer.writerow([r.cell, r.arc, r.table, r.n, f"{r.median * 100:.4f}",
                         f"{r.max * 100:.4f}", f"{result.limit_pct:g}",
                         r.median * 100 <= result.limit_pct])
    for r in result.classes:
        writer.writerow(["(all)", "(all)", r.name, r.n, f"{r.median * 100:.4f}",
                         f"{r.max * 100:.4f}", f"{result.limit_pct:g}",
                         r.median * 100 <= result.limit_pct])
    for r in result.left_out_tables:
        writer.writerow([r.cell, r.arc, r.table, r.n, f"{r.median * 100:.4f}",
                         f"{r.max * 100:.4f}", f"{result.limit_pct:g}", "left out"])
    atomic.write_text(path, handle.getvalue())


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m duty_drift.kitmedian",
                                     description="Kit-median accuracy gate of own fresh ref tables.")
    parser.add_argument("--own", required=True, help="own fresh ref Liberty")
    parser.add_argument("--kit", required=True, help="the kit's shipped Liberty")
    parser.add_argument("--cells", required=True, help="comma-separated cell names")
    parser.add_argument("--limit-pct", required=True, type=float,
                        help="limit on every median, percent (reference_plain_pct)")
    parser.add_argument("--csv", help="write the table of medians to this CSV file")
    parser.add_argument("--pending", help="signoff/pending: arcs and tables left out of the "
                        "corner's library are listed, not judged")
    parser.add_argument("--corner", default="ref", help="the corner of the own Liberty")
    parser.add_argument("--judged", help="the own library before the pending rows' parts were "
                        "left out: each left-out arc is compared there, and must miss")
    parser.add_argument("--own-arcs-only", action="store_true",
                        help="a cell characterised in one mode: judge the own arcs only, each "
                        "against its kit arc; the kit's other arcs are counted, not compared")
    args = parser.parse_args(argv)   # a usage error exits 2
    cells = [c.strip() for c in args.cells.split(",") if c.strip()]
    try:
        parts = pending.left_out_parts(args.corner, args.pending) if args.pending else []
        result = compare(args.own, args.kit, cells, args.limit_pct, parts,
                         own_arcs_only=args.own_arcs_only, judged_lib_path=args.judged)
    except (KitMedianError, pending.PendingError) as exc:
        print(f"kit median: ERROR {exc}")
        return 2
    for line in report_lines(result):
        print(line)
    if args.csv:
        try:
            write_csv(result, args.csv)
        except OSError as exc:
            print(f"kit median: ERROR cannot write {args.csv}: {exc}")
            return 2
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())

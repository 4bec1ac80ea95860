"""Rows of signoff/pending that leave a model out of a corner's written library.

    NAME:liberty:CELL/CORNER/present                              a cell (signoff's own form)
    duty-drift:liberty:CELL/CORNER/RELATED-PIN/TIMING_TYPE        an arc
    duty-drift:liberty:CELL/CORNER/RELATED-PIN/TIMING_TYPE/TABLE  one table of an arc

A row is its key, white space, and its reason (with the measured error). make merge leaves
these parts out; the kit-median gate skips them and prints them as left out."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .header import TABLE_NAMES
from .kit import ROOT

PENDING = ROOT / "signoff" / "pending"
TIMING_TYPES = ("combinational", "three_state_enable", "three_state_disable")
_NAME = r"[A-Za-z_][A-Za-z0-9_]*"
PART_RE = re.compile(rf"^duty-drift:liberty:(?P<cell>{_NAME})/(?P<corner>{_NAME})/"
                     rf"(?P<related>{_NAME})-(?P<pin>{_NAME})/(?P<timing_type>{_NAME})"
                     rf"(?:/(?P<table>{_NAME}))?$")


class PendingError(Exception):
    pass


@dataclass(frozen=True)
class Part:
    cell: str
    corner: str
    related_pin: str
    pin: str
    timing_type: str
    table: str | None      # None: the whole arc
    reason: str

    @property
    def label(self) -> str:
        arc = f"{self.related_pin}->{self.pin} {self.timing_type}"
        return f"{self.cell} {arc}" + (f" {self.table}" if self.table else "")


def _rows(pending: Path | None) -> list[tuple[str, str]]:
    path = PENDING if pending is None else Path(pending)
    if not path.is_file():
        raise PendingError(f"no pending list {path}")
    rows = []
    for line in path.read_text().splitlines():
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        key, *rest = text.split(None, 1)
        rows.append((key, rest[0].strip() if rest else ""))
    return rows


def left_out_cells(name: str, corner: str, pending: Path | None = None) -> dict[str, str]:
    """Cells named as NAME:liberty:CELL/CORNER/present, with their reasons."""
    pat = re.compile(rf"^{re.escape(name)}:liberty:({_NAME})/{re.escape(corner)}/present$")
    out = {}
    for key, reason in _rows(pending):
        if m := pat.match(key):
            if not reason:
                raise PendingError(f"pending row {key!r}: no reason")
            out[m.group(1)] = reason
    return out


def left_out_parts(corner: str, pending: Path | None = None,
                   corners: tuple[str, ...] | None = None) -> list[Part]:
    """Arcs and tables left out of the corner's library. A duty-drift:liberty: row that does
    not parse, names an unknown timing_type, table or (given `corners`) corner, has no reason,
    or overlaps another row (the same part twice, or an arc and a table of it) is an error."""
    parts = []
    seen: dict[tuple, str] = {}
    for key, reason in _rows(pending):
        if not key.startswith("duty-drift:liberty:"):
            continue
        m = PART_RE.match(key)
        if not m:
            raise PendingError(f"pending row {key!r}: not CELL/CORNER/RELATED-PIN/TIMING_TYPE[/TABLE]")
        if m["timing_type"] not in TIMING_TYPES:
            raise PendingError(f"pending row {key!r}: unknown timing_type {m['timing_type']}")
        if m["table"] is not None and m["table"] not in TABLE_NAMES:
            raise PendingError(f"pending row {key!r}: unknown table {m['table']}")
        if not reason:
            raise PendingError(f"pending row {key!r}: no reason")
        if corners is not None and m["corner"] not in corners:
            raise PendingError(f"pending row {key!r}: no corner {m['corner']} "
                               f"(corners: {', '.join(corners)})")
        arc = (m["cell"], m["corner"], m["related"], m["pin"], m["timing_type"])
        for other, other_key in seen.items():
            if other[:5] == arc and (other[5] is None or m["table"] is None
                                     or other[5] == m["table"]):
                raise PendingError(f"pending row {key!r} overlaps row {other_key!r}")
        seen[arc + (m["table"],)] = key
        if m["corner"] == corner:
            parts.append(Part(m["cell"], m["corner"], m["related"], m["pin"],
                              m["timing_type"], m["table"], reason))
    return parts


# An aged corner writes an arc of these timing types only where ref writes the same arc (issue
# 16): a disable arc whose fresh tables miss the kit has no standing at end of life.
FOLLOW_REF = ("three_state_disable",)


def kept_against_ref(corner: str, pending: Path | None = None,
                     corners: tuple[str, ...] | None = None) -> list[Part]:
    """The rows that leave a FOLLOW_REF arc (or a table of it) out at ref, where `corner` does
    not leave that whole arc out too. Empty at ref."""
    if corner == "ref":
        return []
    here = {(p.cell, p.related_pin, p.pin, p.timing_type)
            for p in left_out_parts(corner, pending, corners) if p.table is None}
    return [p for p in left_out_parts("ref", pending, corners)
            if p.timing_type in FOLLOW_REF
            and (p.cell, p.related_pin, p.pin, p.timing_type) not in here]

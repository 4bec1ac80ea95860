"""Read a pad Liberty file (the kit's, or one of ours) with liberty-parser.

What is read: the library units, thresholds, voltage_map, operating_conditions,
input_voltage/output_voltage groups, define_cell_area, and for each named cell its pad
attributes, pg_pins, pin attributes and NLDM timing tables (cell_rise, cell_fall,
rise_transition, fall_transition). All tables come out with index_1 =
input_net_transition and index_2 = total_output_net_capacitance; a table's own
index_1/index_2 override its template's. A table of Liberty's predefined template `scalar`
holds one value and no index: it comes out with template "scalar", empty index_1 and
index_2, and values of shape (1, 1).

A cell may have several timing groups of one related_pin, pin and timing_type, told apart
by their `when`; normal_when gives the form in which two `when` texts are compared.

Every failure (file missing, file garbled, cell missing, attribute missing) raises a
LibertyReadError whose message names the file and, where it applies, the cell.
"""

from __future__ import annotations

import os
from dataclasses import dataclass, field
from typing import Any, Iterable

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import ArithExpression, EscapedString, Group, WithUnit

TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

UNIT_NAMES = ("time_unit", "capacitive_load_unit", "voltage_unit", "current_unit",
              "leakage_power_unit", "pulling_resistance_unit")
REQUIRED_UNITS = ("time_unit", "capacitive_load_unit", "voltage_unit")

THRESHOLD_NAMES = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)

CELL_ATTRIBUTES = ("pad_cell", "area", "dont_touch", "dont_use", "cell_footprint",
                   "pad_drivers", "bond_pads")
PIN_ATTRIBUTES = ("direction", "is_pad", "input_voltage", "output_voltage",
                  "related_power_pin", "related_ground_pin", "function", "three_state",
                  "drive_current")
PIN_CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")

TIME_UNITS_S = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9}
CAP_UNITS_F = {"ff": 1e-15, "pf": 1e-12}
VOLTAGE_UNITS_V = {"1mV": 1e-3, "1V": 1.0}


class LibertyReadError(Exception):
    """A Liberty file could not be read as needed."""


class LibertyFileMissing(LibertyReadError, FileNotFoundError):
    pass


class LibertyGarbled(LibertyReadError, ValueError):
    pass


class LibertyCellMissing(LibertyReadError, LookupError):
    pass


SCALAR = "scalar"     # Liberty's predefined template of a one-value table


@dataclass
class NldmTable:
    """One NLDM table: values[i][j] at (index_1[i], index_2[j]); a scalar table has empty
    index_1 and index_2 and values of shape (1, 1)."""
    name: str
    template: str
    index_1: np.ndarray      # input_net_transition, library time unit
    index_2: np.ndarray      # total_output_net_capacitance, library capacitance unit
    values: np.ndarray       # library time unit

    @property
    def is_scalar(self) -> bool:
        return self.template == SCALAR


@dataclass
class TimingArc:
    related_pin: str
    pin: str
    timing_sense: str | None
    timing_type: str | None
    when: str | None
    tables: dict[str, NldmTable]


@dataclass
class PinInfo:
    name: str
    attributes: dict[str, Any]        # PIN_ATTRIBUTES that the pin has
    capacitances: dict[str, float]    # PIN_CAPACITANCES that the pin has


@dataclass
class CellInfo:
    name: str
    source: str
    attributes: dict[str, Any]        # CELL_ATTRIBUTES that the cell has
    pg_pins: dict[str, dict[str, Any]]
    pins: dict[str, PinInfo]
    arcs: list[TimingArc]

    def arc(self, related_pin: str, pin: str, timing_type: str | None = None,
            when: str | None = None) -> TimingArc:
        """The one timing arc related_pin -> pin (of that timing_type, if given; of that when,
        compared after normal_when, if given)."""
        found = [a for a in self.arcs if a.related_pin == related_pin and a.pin == pin
                 and (timing_type is None or a.timing_type == timing_type)
                 and (when is None or normal_when(a.when) == normal_when(when))]
        label = (f"{related_pin} -> {pin}" + (f" ({timing_type})" if timing_type else "")
                 + (f" when {when!r}" if when is not None else ""))
        if not found:
            raise LibertyReadError(f"{self.source}: cell {self.name} has no timing arc {label}")
        if len(found) > 1:
            hint = [w for w, given in (("the timing_type", timing_type), ("the when", when))
                    if given is None]
            advice = f"; name {' or '.join(hint)}" if hint else ""
            raise LibertyReadError(f"{self.source}: cell {self.name} has {len(found)} timing "
                                   f"arcs {label}{advice}")
        return found[0]

    def table(self, related_pin: str, pin: str, name: str, timing_type: str | None = None,
              when: str | None = None) -> NldmTable:
        """The arc's table on an index_1 x index_2 grid; a scalar table is refused (its one
        value is in arc(...).tables)."""
        arc = self.arc(related_pin, pin, timing_type, when)
        label = f"{related_pin} -> {pin}" + (f" when {when!r}" if when is not None else "")
        if name not in arc.tables:
            raise LibertyReadError(f"{self.source}: cell {self.name} arc {label} "
                                   f"has no {name} table")
        table = arc.tables[name]
        if table.is_scalar:
            raise LibertyReadError(f"{self.source}: cell {self.name} arc {label} {name} is a "
                                   f"scalar table (one value, no index_1/index_2), not a grid")
        return table


@dataclass
class KitHeader:
    source: str                                   # path as given, for messages only
    library_name: str
    comment: str | None
    units: dict[str, Any]                         # "1ns"...; capacitive_load_unit: (1.0, "pf")
    thresholds: dict[str, float]
    voltage_map: dict[str, float]
    nom_process: float | None
    nom_temperature: float | None
    nom_voltage: float | None
    operating_conditions: dict[str, dict[str, Any]]
    default_operating_conditions: str | None
    define_cell_area: list[tuple[str, str]]
    input_voltage: dict[str, dict[str, Any]]
    output_voltage: dict[str, dict[str, Any]]
    cell_names: list[str]
    cells: dict[str, CellInfo] = field(default_factory=dict)

    def cell(self, name: str) -> CellInfo:
        if name not in self.cells:
            where = "is not in the file" if name not in self.cell_names else "was not read"
            raise LibertyCellMissing(f"{self.source}: cell {name} {where}")
        return self.cells[name]

    @property
    def time_unit_s(self) -> float:
        return time_unit_seconds(self.units["time_unit"], self.source)

    @property
    def capacitance_unit_f(self) -> float:
        return capacitance_unit_farads(self.units["capacitive_load_unit"], self.source)

    @property
    def voltage_unit_v(self) -> float:
        unit = self.units["voltage_unit"]
        if unit not in VOLTAGE_UNITS_V:
            raise LibertyReadError(f"{self.source}: voltage_unit {unit!r} is not one of "
                                   f"{sorted(VOLTAGE_UNITS_V)}")
        return VOLTAGE_UNITS_V[unit]


def time_unit_seconds(unit: str, source: str = "") -> float:
    if unit not in TIME_UNITS_S:
        raise LibertyReadError(f"{source}: time_unit {unit!r} is not one of {sorted(TIME_UNITS_S)}")
    return TIME_UNITS_S[unit]


def capacitance_unit_farads(unit: tuple[float, str], source: str = "") -> float:
    scale, name = unit
    if name.lower() not in CAP_UNITS_F:
        raise LibertyReadError(f"{source}: capacitive_load_unit ({scale}, {name}) is not in "
                               f"{sorted(CAP_UNITS_F)}")
    return float(scale) * CAP_UNITS_F[name.lower()]


def normal_when(text: str | None) -> str | None:
    """A when as compared: all whitespace removed, then one pair of parentheses that encloses
    the whole expression removed ("(A)&(B)" keeps its parentheses); None stays None."""
    if text is None:
        return None
    bare = "".join(text.split())
    if len(bare) >= 2 and bare[0] == "(" and bare[-1] == ")":
        depth = 0
        for k, char in enumerate(bare):
            depth += {"(": 1, ")": -1}.get(char, 0)
            if depth == 0:
                if k == len(bare) - 1:
                    return bare[1:-1]
                break
    return bare


# ---------------------------------------------------------------- plain values


def _plain(value: Any) -> Any:
    """liberty-parser value -> str / int / float / bool / list."""
    if isinstance(value, EscapedString):
        return value.value
    if isinstance(value, ArithExpression):
        return value.value
    if isinstance(value, WithUnit):
        return f"{value.value:g}{value.unit}"
    if isinstance(value, list):
        return [_plain(v) for v in value]
    if isinstance(value, str) and value in ("true", "false"):
        return value == "true"
    return value


def _number(value: Any, what: str, source: str) -> float:
    v = _plain(value)
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise LibertyGarbled(f"{source}: {what} is {v!r}, not a number")
    return float(v)


def _single(group: Group, name: str, source: str, where: str) -> Any:
    values = group.get_attributes(name)
    if len(values) > 1:
        raise LibertyGarbled(f"{source}: {where} has {len(values)} '{name}' attributes")
    return values[0] if values else None


def _numbers(text: str, what: str, source: str) -> list[float]:
    parts = [p.strip() for p in text.replace("\\\n", " ").split(",")]
    try:
        return [float(p) for p in parts if p != ""] if any(parts) else []
    except ValueError:
        raise LibertyGarbled(f"{source}: {what} holds a non-number: {text!r}") from None


def _axis(group: Group, name: str, what: str, source: str) -> np.ndarray | None:
    raw = group.get_attributes(name)
    if not raw:
        return None
    if len(raw) > 1 or not isinstance(raw[0], list) or len(raw[0]) != 1:
        raise LibertyGarbled(f"{source}: {what} {name} is not one quoted list")
    axis = np.array(_numbers(str(_plain(raw[0][0])), f"{what} {name}", source))
    if axis.size == 0 or not np.all(np.isfinite(axis)):
        raise LibertyGarbled(f"{source}: {what} {name} is empty or not finite")
    if axis.size > 1 and not np.all(np.diff(axis) > 0):
        raise LibertyGarbled(f"{source}: {what} {name} is not increasing: {axis.tolist()}")
    return axis


# ---------------------------------------------------------------- reading


def read_text(path: str) -> str:
    """Text of a Liberty file; a missing or unreadable file raises LibertyFileMissing."""
    expanded = os.path.expandvars(path)
    if "$" in expanded:
        raise LibertyFileMissing(f"{path}: an environment variable in the path is not set")
    if not os.path.isfile(expanded):
        raise LibertyFileMissing(f"{path}: no such Liberty file")
    try:
        with open(expanded, encoding="utf-8") as handle:
            return handle.read()
    except (OSError, UnicodeDecodeError) as exc:
        raise LibertyFileMissing(f"{path}: cannot read Liberty file: {exc}") from exc


def parse_text(text: str, source: str) -> Group:
    """Parse Liberty text into the library group; anything malformed raises LibertyGarbled."""
    if not text.strip():
        raise LibertyGarbled(f"{source}: empty Liberty file")
    try:
        library = parse_liberty(text)
    except Exception as exc:  # liberty-parser raises several types, with line numbers
        raise LibertyGarbled(f"{source}: garbled Liberty: {exc}") from exc
    if library.group_name != "library" or not library.args:
        raise LibertyGarbled(f"{source}: top group is {library.group_name!r}, not library (name)")
    return library


def read_header(path: str, cells: Iterable[str] = ()) -> KitHeader:
    """Read a Liberty file's header and the named cells (each must be in it)."""
    return header_from_text(read_text(path), source=path, cells=cells)


def header_from_text(text: str, source: str, cells: Iterable[str] = ()) -> KitHeader:
    library = parse_text(text, source)
    return header_from_group(library, source, cells)


def header_from_group(library: Group, source: str, cells: Iterable[str] = ()) -> KitHeader:
    where = f"library {library.args[0]}"
    units: dict[str, Any] = {}
    for name in UNIT_NAMES:
        value = _single(library, name, source, where)
        if value is None:
            if name in REQUIRED_UNITS:
                raise LibertyGarbled(f"{source}: {where} has no {name}")
            continue
        if name == "capacitive_load_unit":
            v = _plain(value)
            if not (isinstance(v, list) and len(v) == 2 and isinstance(v[1], str)):
                raise LibertyGarbled(f"{source}: capacitive_load_unit is {v!r}, not (number, unit)")
            units[name] = (_number(v[0], "capacitive_load_unit scale", source), v[1])
        else:
            units[name] = str(_plain(value))

    thresholds = {}
    for name in THRESHOLD_NAMES:
        value = _single(library, name, source, where)
        if value is None:
            raise LibertyGarbled(f"{source}: {where} has no {name}")
        thresholds[name] = _number(value, name, source)

    voltage_map: dict[str, float] = {}
    for entry in library.get_attributes("voltage_map"):
        v = _plain(entry)
        if not (isinstance(v, list) and len(v) == 2):
            raise LibertyGarbled(f"{source}: voltage_map {v!r} is not (name, voltage)")
        voltage_map[str(v[0])] = _number(v[1], f"voltage_map {v[0]}", source)

    define_cell_area = []
    for entry in library.get_attributes("define_cell_area"):
        v = _plain(entry)
        if not (isinstance(v, list) and len(v) == 2):
            raise LibertyGarbled(f"{source}: define_cell_area {v!r} is not (name, resource)")
        define_cell_area.append((str(v[0]), str(v[1])))

    def named_groups(kind: str) -> dict[str, dict[str, Any]]:
        out = {}
        for g in library.get_groups(kind):
            if not g.args:
                raise LibertyGarbled(f"{source}: {kind} group without a name")
            out[str(_plain(g.args[0]))] = {a.name: _plain(a.value) for a in g.attributes}
        return out

    def optional_number(name: str) -> float | None:
        value = _single(library, name, source, where)
        return None if value is None else _number(value, name, source)

    default_oc = _single(library, "default_operating_conditions", source, where)
    comment = _single(library, "comment", source, where)
    cell_names = [str(_plain(g.args[0])) for g in library.get_groups("cell") if g.args]

    header = KitHeader(
        source=source,
        library_name=str(_plain(library.args[0])),
        comment=None if comment is None else str(_plain(comment)),
        units=units,
        thresholds=thresholds,
        voltage_map=voltage_map,
        nom_process=optional_number("nom_process"),
        nom_temperature=optional_number("nom_temperature"),
        nom_voltage=optional_number("nom_voltage"),
        operating_conditions=named_groups("operating_conditions"),
        default_operating_conditions=None if default_oc is None else str(_plain(default_oc)),
        define_cell_area=define_cell_area,
        input_voltage=named_groups("input_voltage"),
        output_voltage=named_groups("output_voltage"),
        cell_names=cell_names,
    )
    templates = _templates(library, source)
    for name in cells:
        matches = [g for g in library.get_groups("cell") if g.args and _plain(g.args[0]) == name]
        if not matches:
            raise LibertyCellMissing(f"{source}: cell {name} is not in the file")
        if len(matches) > 1:
            raise LibertyGarbled(f"{source}: cell {name} is defined {len(matches)} times")
        header.cells[name] = _cell(matches[0], templates, source)
    return header


def read_cell(path: str, cell: str) -> CellInfo:
    return read_header(path, [cell]).cell(cell)


# ---------------------------------------------------------------- cells and tables

_TRANSITION = "input_net_transition"
_LOAD = "total_output_net_capacitance"


def _templates(library: Group, source: str) -> dict[str, dict[str, Any]]:
    out = {}
    for g in library.get_groups("lu_table_template"):
        if not g.args:
            raise LibertyGarbled(f"{source}: lu_table_template without a name")
        name = str(_plain(g.args[0]))
        what = f"lu_table_template {name}"
        out[name] = {
            "variable_1": _plain(_single(g, "variable_1", source, what)),
            "variable_2": _plain(_single(g, "variable_2", source, what)),
            "variable_3": _plain(_single(g, "variable_3", source, what)),
            "index_1": _axis(g, "index_1", what, source),
            "index_2": _axis(g, "index_2", what, source),
        }
    return out


def _table(group: Group, templates: dict, source: str, where: str) -> NldmTable:
    name = group.group_name
    what = f"{where} {name}"
    if len(group.args) != 1:
        raise LibertyGarbled(f"{source}: {what} has no template name")
    template_name = str(_plain(group.args[0]))
    if template_name == SCALAR:
        return _scalar_table(group, source, what)
    if template_name not in templates:
        raise LibertyGarbled(f"{source}: {what} uses undefined template {template_name}")
    template = templates[template_name]
    variables = (template["variable_1"], template["variable_2"])
    if template["variable_3"] is not None or variables not in ((_TRANSITION, _LOAD), (_LOAD, _TRANSITION)):
        raise LibertyGarbled(f"{source}: {what}: template {template_name} has variables "
                             f"{variables}; only {_TRANSITION} x {_LOAD} tables are read")
    axis_1 = _axis(group, "index_1", what, source)
    axis_2 = _axis(group, "index_2", what, source)
    axis_1 = template["index_1"] if axis_1 is None else axis_1
    axis_2 = template["index_2"] if axis_2 is None else axis_2
    if axis_1 is None or axis_2 is None:
        raise LibertyGarbled(f"{source}: {what} has no index_1/index_2, nor has its template")

    raw = group.get_attributes("values")
    if len(raw) != 1 or not isinstance(raw[0], list) or not raw[0]:
        raise LibertyGarbled(f"{source}: {what} has no values")
    rows = [_numbers(str(_plain(r)), f"{what} values", source) for r in raw[0]]
    if any(len(r) != len(rows[0]) for r in rows):
        raise LibertyGarbled(f"{source}: {what} values rows differ in length")
    values = np.array(rows, dtype=float)
    if values.shape != (axis_1.size, axis_2.size):
        raise LibertyGarbled(f"{source}: {what} values are {values.shape[0]}x{values.shape[1]}, "
                             f"index_1 x index_2 is {axis_1.size}x{axis_2.size}")
    if not np.all(np.isfinite(values)):
        raise LibertyGarbled(f"{source}: {what} holds a non-finite value")
    if variables[0] == _LOAD:       # store every table as transition x load
        axis_1, axis_2, values = axis_2, axis_1, values.T.copy()
    return NldmTable(name=name, template=template_name, index_1=axis_1.copy(),
                     index_2=axis_2.copy(), values=values)


def _scalar_table(group: Group, source: str, what: str) -> NldmTable:
    """A table of the predefined template scalar: exactly one value, no index."""
    for name in ("index_1", "index_2", "index_3"):
        if group.get_attributes(name):
            raise LibertyGarbled(f"{source}: {what} is a scalar table with an {name}")
    raw = group.get_attributes("values")
    if len(raw) != 1 or not isinstance(raw[0], list):
        raise LibertyGarbled(f"{source}: {what} has no values")
    numbers = [x for r in raw[0] for x in _numbers(str(_plain(r)), f"{what} values", source)]
    if len(numbers) != 1:
        raise LibertyGarbled(f"{source}: {what} is a scalar table with {len(numbers)} values, "
                             f"not one")
    if not np.isfinite(numbers[0]):
        raise LibertyGarbled(f"{source}: {what} holds a non-finite value")
    return NldmTable(name=group.group_name, template=SCALAR, index_1=np.array([], dtype=float),
                     index_2=np.array([], dtype=float), values=np.array([numbers], dtype=float))


def _cell(group: Group, templates: dict, source: str) -> CellInfo:
    name = str(_plain(group.args[0]))
    where = f"cell {name}"
    attributes = {}
    for key in CELL_ATTRIBUTES:
        value = _single(group, key, source, where)
        if value is not None:
            attributes[key] = _plain(value)

    pg_pins = {}
    for g in group.get_groups("pg_pin"):
        pg_pins[str(_plain(g.args[0]))] = {a.name: _plain(a.value) for a in g.attributes}

    pins: dict[str, PinInfo] = {}
    arcs: list[TimingArc] = []
    for g in group.get_groups("pin"):
        if not g.args:
            raise LibertyGarbled(f"{source}: {where} has a pin without a name")
        pin = str(_plain(g.args[0]))
        pwhere = f"{where} pin {pin}"
        if pin in pins:
            raise LibertyGarbled(f"{source}: {pwhere} is defined twice")
        pin_attributes = {}
        for key in PIN_ATTRIBUTES:
            value = _single(g, key, source, pwhere)
            if value is not None:
                pin_attributes[key] = _plain(value)
        capacitances = {}
        for key in PIN_CAPACITANCES:
            value = _single(g, key, source, pwhere)
            if value is not None:
                capacitances[key] = _number(value, f"{pwhere} {key}", source)
        pins[pin] = PinInfo(name=pin, attributes=pin_attributes, capacitances=capacitances)

        for timing in g.get_groups("timing"):
            related = _single(timing, "related_pin", source, f"{pwhere} timing")
            if related is None:
                raise LibertyGarbled(f"{source}: {pwhere} has a timing group without related_pin")
            sense = _single(timing, "timing_sense", source, f"{pwhere} timing")
            ttype = _single(timing, "timing_type", source, f"{pwhere} timing")
            when = _single(timing, "when", source, f"{pwhere} timing")
            for related_pin in str(_plain(related)).split():
                twhere = f"{where} arc {related_pin} -> {pin}"
                tables = {}
                for sub in timing.groups:
                    if sub.group_name in TABLE_NAMES:
                        if sub.group_name in tables:
                            raise LibertyGarbled(f"{source}: {twhere} has two {sub.group_name}")
                        tables[sub.group_name] = _table(sub, templates, source, twhere)
                arcs.append(TimingArc(
                    related_pin=related_pin, pin=pin,
                    timing_sense=None if sense is None else str(_plain(sense)),
                    timing_type=None if ttype is None else str(_plain(ttype)),
                    when=None if when is None else str(_plain(when)),
                    tables=tables))
    return CellInfo(name=name, source=source, attributes=attributes, pg_pins=pg_pins,
                    pins=pins, arcs=arcs)

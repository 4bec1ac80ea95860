"""Netlist preparation (architecture section 5).

The pad's subckt closure is cut from the kit's cell SPICE by walking instances from the top
cell, flattened with hierarchical instance names joined by '.', adapted by the rows of
ADAPTATIONS (and nothing else), and written with one DC source in series with the gate of every
PMOS instance (design review R2). A positive source value raises the PMOS |Vth| by that value.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from .kit import Kit

# The only edits made to the kit's netlist. Each row is reported with its reason and the test
# or run that measures its effect (reports/first-cells.md, section "Adaptations").
ADAPTATIONS = [
    {
        "name": "antenna_tt0",
        "kit": "ihp-sg13g2",
        "what": "instances of dantenna / dpantenna use generated copies dantenna_tt0 / "
                "dpantenna_tt0 whose darea, dperim, dparea and dpperim cards are the kit's "
                "cards (read from the kit's diodes.lib at build time) less the transit time tt",
        "reason": "with the kit's cards every transient of the IO cells stops in ngspice 45 "
                  "with 'Timestep too small' at the internal node of a darea diode; a bisection "
                  "on one dantenna showed the darea card fails alone and that removing tt cures "
                  "it (architecture section 5, design review R7, R11)",
        "effect": "tests/test_adaptations.py: DC current from -3.6 V to +0.3 V unchanged within "
                  "1e-6 relative for both diodes, and dpantenna's reverse-bias capacitance too; "
                  "the kit's dantenna has more reverse-bias capacitance than dantenna_tt0, by "
                  "tt * dI/dV of its soft-breakdown reverse current: 0.43% more at 0 V and "
                  "2.57 times as much at 3.6 V (25 C), 0.48% and 7.27 times (400 K), a listed "
                  "miss of that test",
    },
    {
        "name": "rppd_bulk",
        "kit": "ihp-sg13g2",
        "what": "the bulk node sub! of the rppd resistor in sg13g2_SecondaryProtection, "
                "floating in the kit's netlist, is tied to the substrate net iovss",
        "reason": "without it sg13g2_IOPadIn meets a singular matrix at sub! at 25 C and at "
                  "400 K (architecture section 5; tests/test_adaptations.py)",
        "effect": "tests/test_adaptations.py: pad -> p2c of sg13g2_IOPadIn at 25 C, 0.12 ns, "
                  "0.024 pF, against the untied netlist where ngspice's transient operating "
                  "point still finds a solution: cell_rise +0.18%, cell_fall +0.04%",
    },
]

ANTENNA_SUBCKTS = {"dantenna": "dantenna_tt0", "dpantenna": "dpantenna_tt0"}
ANTENNA_CARDS = ("darea", "dperim", "dparea", "dpperim")


class NetlistError(Exception):
    pass


@dataclass
class Instance:
    name: str            # lower case, as in the kit file
    nodes: list[str]
    model: str           # subckt or device subckt name
    params: str          # the rest of the line, kept as written


@dataclass
class Subckt:
    name: str
    ports: list[str]
    instances: list[Instance] = field(default_factory=list)


@dataclass
class Leaf:
    path: str            # hierarchical instance name, e.g. xgatelu.xpgate_levelup.xp_lvld_n_inv
    nodes: list[str]     # flattened node names
    model: str
    params: str


def _logical_lines(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation line with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def parse_subckts(text: str) -> dict[str, Subckt]:
    """Subckt definitions of a cell SPICE file (instances and their parameters only)."""
    subckts: dict[str, Subckt] = {}
    current: Subckt | None = None
    for line in _logical_lines(text):
        low = line.lower()
        words = low.split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {words[1]} inside {current.name}")
            current = Subckt(words[1], [w for w in words[2:] if "=" not in w])
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(f".ends without .subckt: {line!r}")
            subckts[current.name] = current
            current = None
        elif words[0].startswith("x"):
            if current is None:
                continue                      # top-level instances of the kit file are not ours
            tokens = line.split()
            name = tokens[0].lower()
            rest = tokens[1:]
            first_param = next((i for i, t in enumerate(rest) if "=" in t), len(rest))
            if first_param < 2:
                raise NetlistError(f"instance without nodes and model: {line!r}")
            nodes = [t.lower() for t in rest[: first_param - 1]]
            model = rest[first_param - 1].lower()
            current.instances.append(Instance(name, nodes, model, " ".join(rest[first_param:])))
        elif words[0].startswith("."):
            if current is not None:
                raise NetlistError(f"unexpected {words[0]} inside {current.name}: {line!r}")
        else:
            if current is not None:
                raise NetlistError(f"unparsed line in {current.name}: {line!r}")
    if current is not None:
        raise NetlistError(f".subckt {current.name} has no .ends")
    return subckts


def flatten(subckts: dict[str, Subckt], top: str) -> list[Leaf]:
    """Leaf instances of top (those whose model is not a subckt of the file), with
    hierarchical names; internal nodes are prefixed with their instance path."""
    top = top.lower()
    if top not in subckts:
        raise NetlistError(f"cell {top} is not in the kit's cell SPICE")
    leaves: list[Leaf] = []

    def walk(sub: Subckt, prefix: str, portmap: dict[str, str], depth: int) -> None:
        if depth > 20:
            raise NetlistError(f"subckt nesting deeper than 20 at {prefix}")
        for inst in sub.instances:
            path = f"{prefix}.{inst.name}" if prefix else inst.name
            nodes = [portmap.get(n, f"{prefix}.{n}" if prefix else n) for n in inst.nodes]
            child = subckts.get(inst.model)
            if child is None:
                leaves.append(Leaf(path, nodes, inst.model, inst.params))
                continue
            if len(child.ports) != len(nodes):
                raise NetlistError(f"{path}: {len(nodes)} nodes for {inst.model} with "
                                   f"{len(child.ports)} ports")
            walk(child, path, dict(zip(child.ports, nodes)), depth + 1)

    root = subckts[top]
    walk(root, "", {p: p for p in root.ports}, 0)
    return leaves


def antenna_definitions(diode_lib_text: str) -> str:
    """SPICE text of dantenna_tt0 / dpantenna_tt0 and their cards, made from the kit's diodes.lib:
    the kit's cards renamed *_tt0 with the transit time tt removed, nothing else changed."""
    out = ["* adaptation antenna_tt0: the kit's antenna diode cards less tt (generated)"]
    found = set()
    for line in _logical_lines(diode_lib_text):
        m = re.match(r"\.model\s+(\w+)\s+d\s*\((.*)\)\s*$", line, re.I)
        if m and m.group(1).lower() in ANTENNA_CARDS:
            params = re.sub(r"\btt\s*=\s*\S+", "", m.group(2), flags=re.I)
            params = " ".join(params.split())
            out.append(f".model {m.group(1).lower()}_tt0 d ({params})")
            found.add(m.group(1).lower())
    missing = set(ANTENNA_CARDS) - found
    if missing:
        raise NetlistError(f"diode cards not found in the kit's diodes.lib: {sorted(missing)}")
    for kit_name, own_name in ANTENNA_SUBCKTS.items():
        m = re.search(rf"^\.subckt\s+{kit_name}\s+(.*?)^\.ends\s+{kit_name}\b", diode_lib_text,
                      re.I | re.M | re.S)
        if not m:
            raise NetlistError(f"subckt {kit_name} not found in the kit's diodes.lib")
        body = m.group(1)
        body = re.sub(r"\b(" + "|".join(ANTENNA_CARDS) + r")\b",
                      lambda mm: mm.group(1).lower() + "_tt0", body, flags=re.I)
        out.append(f".subckt {own_name} {body.rstrip()}\n.ends {own_name}")
    return "\n".join(out) + "\n"


@dataclass
class Pmos:
    path: str
    model: str
    w_um: float
    l_um: float
    m: float
    drain: str
    gate: str
    source: str
    bulk: str
    oxide: str

    @property
    def source_name(self) -> str:
        return f"vdvth_{self.path}"

    @property
    def gate_node(self) -> str:
        return f"g_{self.path}"


_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_number(text: str) -> float:
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?(?:m|um|s|v|f)?", text.lower())
    if not m:
        raise NetlistError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * _SI.get(m.group(2) or "", 1.0)


def _param(params: str, key: str, default: float | None = None) -> float:
    m = re.search(rf"(?:^|\s){key}\s*=\s*(\S+)", params, re.I)
    if not m:
        if default is None:
            raise NetlistError(f"parameter {key} missing in {params!r}")
        return default
    return spice_number(m.group(1))


@dataclass
class Prepared:
    kit: str
    cell: str
    ports: list[str]
    leaves: list[Leaf]
    pmos: list[Pmos]
    adaptations: list[str]
    antenna_text: str


def prepare(kit: Kit, cell: str) -> Prepared:
    """Closure of cell from the kit's cell SPICE, flattened and adapted."""
    subckts = parse_subckts(Path(kit.cell_spice).read_text())
    leaves = flatten(subckts, cell)
    used: list[str] = []
    antenna_text = ""
    if kit.name == "ihp-sg13g2":
        if any(leaf.model in ANTENNA_SUBCKTS for leaf in leaves):
            for leaf in leaves:
                leaf.model = ANTENNA_SUBCKTS.get(leaf.model, leaf.model)
            antenna_text = antenna_definitions(Path(kit.diode_models).read_text())
            used.append("antenna_tt0")
        tied = False
        for leaf in leaves:
            if leaf.model == "rppd":
                for i, node in enumerate(leaf.nodes):
                    if node.split(".")[-1] == "sub!":
                        leaf.nodes[i] = kit.substrate
                        tied = True
        if tied:
            used.append("rppd_bulk")
    pmos = []
    for leaf in leaves:
        dev = kit.devices.get(leaf.model)
        if dev is None or dev["kind"] != "pmos":
            continue
        if len(leaf.nodes) != 4:
            raise NetlistError(f"{leaf.path}: a MOS device needs 4 nodes, has {leaf.nodes}")
        d, g, s, b = leaf.nodes
        pmos.append(Pmos(leaf.path, leaf.model, _param(leaf.params, "w") * 1e6,
                         _param(leaf.params, "l") * 1e6, _param(leaf.params, "m", 1.0),
                         d, g, s, b, dev["oxide"]))
    if not pmos:
        raise NetlistError(f"{cell}: no PMOS instance found")
    ports = subckts[cell.lower()].ports
    return Prepared(kit.name, cell, ports, leaves, pmos, used, antenna_text)


def render(prep: Prepared, shifts_v: dict[str, float], header_lines: list[str]) -> str:
    """The flattened cell as one subckt with the kit's ports, a DC source in series with every
    PMOS gate (value: the shift in volts, 0 where none is given), and the adaptations."""
    unknown = set(shifts_v) - {p.path for p in prep.pmos}
    if unknown:
        raise NetlistError(f"shift given for devices that are not PMOS of {prep.cell}: "
                           f"{sorted(unknown)[:5]}")
    pmos_by_path = {p.path: p for p in prep.pmos}
    out = [f"* {line}" for line in header_lines]
    out.append(f"* adaptations: {', '.join(prep.adaptations) or 'none'}")
    out.append(f".subckt {prep.cell} {' '.join(prep.ports)}")
    for leaf in prep.leaves:
        nodes = list(leaf.nodes)
        p = pmos_by_path.get(leaf.path)
        if p is not None:
            nodes[1] = p.gate_node
        out.append(f"{leaf.path} {' '.join(nodes)} {leaf.model} {leaf.params}".rstrip())
        if p is not None:
            out.append(f"{p.source_name} {p.gate_node} {p.gate} dc {shifts_v.get(p.path, 0.0):.6g}")
    out.append(f".ends {prep.cell}")
    if prep.antenna_text:
        out.append(prep.antenna_text.rstrip())
    return "\n".join(out) + "\n"

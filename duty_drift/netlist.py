"""Netlist preparation (architecture section 5).

The pad's subckt closure is cut from the kit's cell SPICE by walking instances from the top
cell, flattened with hierarchical instance names joined by '.', adapted by the rows of
ADAPTATIONS (and nothing else), and written with one DC source in series with the gate of every
PMOS instance (design review R2). A positive source value raises the PMOS |Vth| by that value.

Leaves are X instances of device subckts and, besides them, the element lines of
MODEL_ELEMENTS (sky130_fd_io.spice has R lines that name a model card, e.g.
"RI186 SLEW_CTL_H_N[0] mode4b sky130_fd_pr__res_generic_m1 L=0.035 W=1"); an element line with
a bare value and no model is refused as unparsed. Leaf.path is the hierarchical name
(xa.xb.ri186); the flattened netlist writes a leaf under Leaf.element_name, which starts with the
element's letter as ngspice needs: the path itself where it starts with that letter (every X
leaf, a top-level R), else the letter, a dot and the path (r.xa.xb.ri186).

Names with brackets: where a name that a bench prints holds one of [ ] < > (a node or a port,
read by v(...), or the instance path of a kit device, read by @...[vth]), every node, port and
instance name of the prepared netlist is written with each of those characters as _, in
Leaf.path, Leaf.nodes and Prepared.ports alike (sky130 gpiov2: the port DM[2] as dm_2_, the node
pd_h<3> as pd_h_3_, the instance xn24<2>_q0 as xn24_2__q0); spice_name gives the written form of
a kit name. Probe decks (ngspice 45) showed why: `print v(dm[2])` fails ("vector dm is not
available or has zero length": ngspice reads dm[2] as element 2 of a vector dm), an @-parameter
of a device under an instance xa[1] fails ("no such device or model name m.xa"), and a print of
v(xdut.xopath_q0.pd_h<3>) or of an @-parameter under xn24<2>_q0 writes nothing, as ngspice takes
< and > in a command line as redirections ("3: No such file or directory"). Where no printed
name holds them, the kit's names are kept (ihp-sg13g2: only its antenna diodes' instance names
hold brackets, xdcdiode[0], and ngspice reads them in a netlist). signoff names a port's node the
same way (each character that is no word character as _). prepare refuses a renaming that makes
two names one.
"""
from __future__ import annotations

import functools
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
    {
        "name": "esd_nfet_bin",
        "kit": "sky130",
        "what": "instances of sky130_fd_pr__esd_nfet_g5v0d10v5 whose W and L fall in no model "
                "bin of the kit's combined models (the bins' lmin, lmax, wmin and wmax are read "
                "from the kit's model cards at build time) are written with w=17.5 and "
                "m = the kit's m * the kit's w / 17.5, the same total width; in "
                "sky130_fd_io__top_gpiov2 these are the two instances under "
                "xipath_q0.xi120 (xggnfet1_q0.xi1, xggnfet6_q0.xi1), w=5.4 l=0.6 m=1, written "
                "w=17.5 m=0.308571429",
        "reason": "the combined models bin this device from w=17.495 um only (one card, "
                  "sky130_fd_pr__esd_nfet_g5v0d10v5_model.0: wmin 17.495e-06, lmin 5.45e-07, "
                  "lmax 1.05e-06 m); with the kit's w=5.4 ngspice stops with 'could not find a "
                  "valid modelname' (architecture section 5; tests/test_sky130_netlist.py)",
        "effect": "reports/adaptation-effect-sky130.md (python -m duty_drift.adaptation_effect, "
                  "run r20261220T1332Z-da374a): PAD -> IN at slew 4.17 ns and 0.0834 pF moves "
                  "by at most 0.9 ps (0.045%, cell_fall) with the two instances left out, and "
                  "by at most 0.072 ps written as w=35 instead of w=17.5; without the "
                  "adaptation the cell does not load at all",
    },
]

# esd_nfet_bin: the device, and the width (um) that its bin-less instances are written with
ESD_NFET = "sky130_fd_pr__esd_nfet_g5v0d10v5"
ESD_NFET_W_UM = 17.5

# Characters of the kit's names that ngspice's print cannot take in a vector name; each is
# written as "_" (module docstring).
_UNSAFE = str.maketrans({c: "_" for c in "[]<>"})


def spice_name(name: str) -> str:
    """A kit node, port or instance name as the prepared netlist writes it (lower case)."""
    return name.lower().translate(_UNSAFE)

# Element letters, besides X, read as leaves: the node count of each; the line names a model card
# after its nodes (its value comes from the kit's models).
MODEL_ELEMENTS = {"r": 2}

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

    @property
    def letter(self) -> str:
        """The element letter of the kit's line: x for a device subckt, r for a resistor."""
        return self.path.rsplit(".", 1)[-1][0]

    @property
    def element_name(self) -> str:
        """The leaf's name in the flattened netlist: it starts with its element letter."""
        return self.path if self.path.startswith(self.letter) else f"{self.letter}.{self.path}"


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
        elif words[0][0] in MODEL_ELEMENTS:
            if current is None:
                continue                      # top-level elements of the kit file are not ours
            current.instances.append(_model_element(line, current.name))
        elif words[0].startswith("."):
            if current is not None:
                raise NetlistError(f"unexpected {words[0]} inside {current.name}: {line!r}")
        else:
            if current is not None:
                raise NetlistError(f"unparsed line in {current.name}: {line!r}")
    if current is not None:
        raise NetlistError(f".subckt {current.name} has no .ends")
    return subckts


def _model_element(line: str, where: str) -> Instance:
    """An element line of MODEL_ELEMENTS: name, its nodes, a model name, parameters."""
    tokens = line.split()
    letter = tokens[0][0].lower()
    count = MODEL_ELEMENTS[letter]
    head = tokens[1:count + 2]
    if (len(head) != count + 1 or any("=" in t for t in head)
            or not re.fullmatch(r"[a-z_][a-z0-9_.]*", head[-1].lower())):
        raise NetlistError(f"unparsed line in {where}: {line!r} (an {letter.upper()} line is read "
                           f"as {count} nodes and the name of a model card)")
    return Instance(tokens[0].lower(), [t.lower() for t in head[:-1]], head[-1].lower(),
                    " ".join(tokens[count + 2:]))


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
            child = subckts.get(inst.model) if inst.name.startswith("x") else None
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


@functools.lru_cache(maxsize=None)
def _model_texts(model_dir: str, models: tuple) -> tuple[tuple[str, str], ...]:
    """(path, text) of every file that the kit's .lib sections load: the sections' own lines,
    and each .include (and .lib file section) within them and within the files they include,
    relative to the naming file's folder as ngspice resolves it."""
    out: list[tuple[str, str]] = []
    seen: set[tuple[str, str]] = set()

    def text_of(path: Path) -> str:
        if not path.is_file():
            raise NetlistError(f"model file {path} (named by the kit's models) does not exist")
        return path.read_text(errors="replace")

    def lines(path: Path, body: str) -> None:
        for line in body.splitlines():
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".include" and len(words) >= 2:
                include(path.parent / words[1].strip("\"'"))
            elif words[0].lower() == ".lib" and len(words) >= 3:
                section(path.parent / words[1].strip("\"'"), words[2])

    def include(path: Path) -> None:
        key = (str(path.resolve()), "")
        if key in seen:
            return
        seen.add(key)
        text = text_of(path)
        out.append((str(path), text))
        lines(path, text)

    def section(path: Path, name: str) -> None:
        key = (str(path.resolve()), name.lower())
        if key in seen:
            return
        seen.add(key)
        text = text_of(path)
        m = re.search(rf"^\s*\.lib\s+{re.escape(name)}\s*$(.*?)^\s*\.endl\b", text,
                      re.I | re.M | re.S)
        if not m:
            raise NetlistError(f"{path}: no .lib section {name}")
        out.append((f"{path} section {name}", m.group(1)))
        lines(path, m.group(1))

    for file, name in models:
        section(Path(model_dir) / file, name)
    return tuple(out)


def model_texts(kit: Kit) -> tuple[tuple[str, str], ...]:
    return _model_texts(kit.model_dir, tuple(tuple(m) for m in kit.models))


def model_scale(kit: Kit) -> float:
    """The length scale of instance parameters that the kit's models set (.option scale=1.0u in
    sky130's combined models: w=5.4 is 5.4 um); 1 where they set none."""
    found = {}
    for where, text in model_texts(kit):
        for m in re.finditer(r"^\s*\.options?\b(.*)$", text, re.I | re.M):
            for s in re.finditer(r"\bscale\s*=\s*(\S+)", m.group(1), re.I):
                found.setdefault(spice_number(s.group(1)), where)
    if len(found) > 1:
        raise NetlistError(f"kit {kit.name}: the models set more than one scale: {found}")
    return next(iter(found), 1.0)


def model_bins(kit: Kit, device: str) -> list[tuple[float, float, float, float]]:
    """(lmin, lmax, wmin, wmax) in metres of each model card of a device subckt of the kit's
    models (the cards of the model that its M line names)."""
    for where, text in model_texts(kit):
        m = re.search(rf"^\s*\.subckt\s+{re.escape(device)}\s(.*?)^\s*\.ends\b", text,
                      re.I | re.M | re.S)
        if not m:
            continue
        body = "\n".join(_logical_lines(m.group(1)))
        mline = re.search(r"^m\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)", body, re.I | re.M)
        if not mline:
            raise NetlistError(f"{where}: subckt {device} has no M line")
        card = mline.group(1).lower()
        bins = []
        for c in re.finditer(rf"^\.model\s+{re.escape(card)}\.\d+\s+[np]mos\b(.*?)"
                             r"(?=^\.model\b|\Z)", body, re.I | re.M | re.S):
            limits = []
            for key in ("lmin", "lmax", "wmin", "wmax"):
                v = re.search(rf"\b{key}\s*=\s*(\S+)", c.group(1), re.I)
                if not v:
                    raise NetlistError(f"{where}: a card of {card} has no {key}")
                limits.append(spice_number(v.group(1)))
            bins.append(tuple(limits))
        if not bins:
            raise NetlistError(f"{where}: no binned cards {card}.N for {device}")
        return bins
    raise NetlistError(f"kit {kit.name}: no subckt {device} in its models")


def in_a_bin(bins, l_m: float, w_m: float) -> bool:
    """ngspice picks the bin with lmin <= L < lmax and wmin <= W < wmax."""
    return any(lmin <= l_m < lmax and wmin <= w_m < wmax for lmin, lmax, wmin, wmax in bins)


def _set_param(params: str, key: str, value: str) -> str:
    """params with key=value (the kit's key kept as written), appended where it is absent."""
    pattern = rf"(?i)(?<!\S)({key})\s*=\s*\S+"
    if re.search(pattern, params):
        return re.sub(pattern, lambda m: f"{m.group(1)}={value}", params, count=1)
    return f"{params} {key}={value}".strip()


def adapt_esd_nfet_bin(kit: Kit, leaves: list[Leaf], scale: float) -> list[str]:
    """Adaptation esd_nfet_bin: every ESD_NFET instance whose W and L fall in no model bin is
    written with w = ESD_NFET_W_UM and m scaled to keep its total width. Returns the paths."""
    targets = [leaf for leaf in leaves if leaf.model == ESD_NFET]
    if not targets:
        return []
    bins = model_bins(kit, ESD_NFET)
    changed = []
    for leaf in targets:
        w, l_ = _param(leaf.params, "w"), _param(leaf.params, "l")
        if in_a_bin(bins, l_ * scale, w * scale):
            continue
        w_new = ESD_NFET_W_UM * 1e-6 / scale
        if not in_a_bin(bins, l_ * scale, w_new * scale):
            raise NetlistError(f"{leaf.path}: {ESD_NFET} l={l_:g} has no model bin at "
                               f"w={ESD_NFET_W_UM:g} um either")
        m_new = _param(leaf.params, "m", 1.0) * w / w_new
        params = _set_param(leaf.params, "w", f"{w_new:g}")
        leaf.params = _set_param(params, "m", f"{m_new:.9g}")
        changed.append(leaf.path)
    return changed


def _rename(leaves: list[Leaf], ports: list[str], devices: dict) -> list[str]:
    """Write the names with brackets as spice_name does where a printed name (a node, a port,
    the path of a kit device) holds one; refuse a renaming that makes two names one. Returns
    the ports as written."""
    names = set(ports)
    printed = set(ports)
    for leaf in leaves:
        names.add(leaf.path)
        names.update(leaf.nodes)
        printed.update(leaf.nodes)
        if leaf.model in devices:
            printed.add(leaf.path)
    if all(spice_name(n) == n for n in printed):
        return list(ports)
    written: dict[str, str] = {}
    for name in sorted(names):
        new = spice_name(name)
        if new in written and written[new] != name:
            raise NetlistError(f"names {written[new]!r} and {name!r} would both be written "
                               f"{new!r}")
        written[new] = name
    for leaf in leaves:
        leaf.path = spice_name(leaf.path)
        leaf.nodes = [spice_name(n) for n in leaf.nodes]
    return [spice_name(p) for p in ports]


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
    scale = model_scale(kit)
    if kit.name == "sky130" and adapt_esd_nfet_bin(kit, leaves, scale):
        used.append("esd_nfet_bin")
    ports = _rename(leaves, subckts[cell.lower()].ports, kit.devices)
    pmos = []
    for leaf in leaves:
        dev = kit.devices.get(leaf.model)
        if dev is None or dev["kind"] != "pmos":
            continue
        if len(leaf.nodes) != 4:
            raise NetlistError(f"{leaf.path}: a MOS device needs 4 nodes, has {leaf.nodes}")
        d, g, s, b = leaf.nodes
        pmos.append(Pmos(leaf.path, leaf.model, _param(leaf.params, "w") * scale * 1e6,
                         _param(leaf.params, "l") * scale * 1e6, _param(leaf.params, "m", 1.0),
                         d, g, s, b, dev["oxide"]))
    if not pmos:
        raise NetlistError(f"{cell}: no PMOS instance found")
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
        out.append(f"{leaf.element_name} {' '.join(nodes)} {leaf.model} {leaf.params}".rstrip())
        if p is not None:
            out.append(f"{p.source_name} {p.gate_node} {p.gate} dc {shifts_v.get(p.path, 0.0):.6g}")
    out.append(f".ends {prep.cell}")
    if prep.antenna_text:
        out.append(prep.antenna_text.rstrip())
    return "\n".join(out) + "\n"

"""Duty cycle per PMOS from one ngspice operating point a legal input pattern (architecture
section 6, design review R1, R3). A PMOS is under stress in a pattern when its channel is on:
Vgs below -|Vth0|, with Vgs from the operating point and |Vth0| the model's own vth there.
ps is the summed probability of the patterns that stress it (exact enumeration)."""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from . import spice, switchlevel
from .kit import Kit, Pad
from .netlist import Prepared, spice_name


class DutyError(Exception):
    pass


R_HELD = 50.0        # ohm: the board holds a disabled three-state pin through this (a 50 ohm source;
                     # at 10 ohm and below the .op of c2p_en = 0, pad = 1 did not converge)
R_RELEASED = 1e12    # ohm: released while the driver is enabled
PRINT_BATCH = 40     # vectors a print command of the operating-point deck
FOLLOW_SHARE = 0.1   # a following pin settles within this share of its rail in every pattern


@dataclass
class Pattern:
    values: dict[str, int]       # every pin's logic value: inputs, held and following pins
    held: list[str]              # pins that the bench drives: inputs, and three-state pins
                                 # while their driver is disabled
    probability: float

    def when(self, pad: Pad) -> str:
        """The pattern as a Liberty `when`, every pin in the pad file's order."""
        return "&".join(pin if self.values[pin] else f"!{pin}" for pin in pad.pins)


def liberty_bool(text: str, values: dict[str, int]) -> int:
    """Value of a Liberty boolean expression (pins, 0, 1, ! and postfix ', ^, & *, | +, in
    that order of binding, parentheses) at the given pin values."""
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[01]|[!'&*|+^()]|\S", text)
    pos = 0

    def peek():
        return tokens[pos] if pos < len(tokens) else None

    def take():
        nonlocal pos
        pos += 1
        return tokens[pos - 1]

    def unary():
        tok = take() if peek() is not None else None
        if tok == "!":
            val = 1 - unary()
        elif tok == "(":
            val = disjunction()
            if peek() != ")":
                raise DutyError(f"expression {text!r}: unbalanced parentheses")
            take()
        elif tok in ("0", "1"):
            val = int(tok)
        elif tok is not None and re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", tok):
            if tok not in values:
                raise DutyError(f"expression {text!r}: pin {tok} has no value here")
            val = values[tok]
        else:
            raise DutyError(f"expression {text!r}: unexpected {tok!r}")
        while peek() == "'":
            take()
            val = 1 - val
        return val

    def exclusive():            # Liberty (and OpenSTA) bind ^ tighter than &
        val = unary()
        while peek() == "^":
            take()
            val ^= unary()
        return val

    def conjunction():
        val = exclusive()
        while peek() in ("&", "*"):
            take()
            val &= exclusive()
        return val

    def disjunction():
        val = conjunction()
        while peek() in ("|", "+"):
            take()
            val |= conjunction()
        return val

    result = disjunction()
    if pos != len(tokens):
        raise DutyError(f"expression {text!r}: unexpected {tokens[pos]!r}")
    return result


def _p_level(pad: Pad, probabilities: dict[str, float], pin: str, value: int) -> float:
    active = 1 if pad.pins[pin]["active"] == "high" else 0
    return probabilities[pin] if value == active else 1.0 - probabilities[pin]


def legal_patterns(pad: Pad, probabilities: dict[str, float]) -> list[Pattern]:
    """The legal patterns of design review R1, with their probabilities. Every combination of
    the input pins; a three-state pin follows its driver while enabled and is held by the board
    at each level, with its own probability, while disabled; output pins follow. The `when`
    strings (Pattern.when) and signoff's `legal` (legal_expression) are derived from this list."""
    inputs = pad.inputs()
    held_pins = pad.three_state()
    for pin in inputs + held_pins:
        if pin not in probabilities:
            raise DutyError(f"{pad.cell}: no probability given for pin {pin}")
        p = probabilities[pin]
        if not 0.0 <= p <= 1.0:
            raise DutyError(f"{pad.cell}: probability of {pin} is {p}, outside [0, 1]")
    patterns = []
    for combo in itertools.product((0, 1), repeat=len(inputs)):
        base = dict(zip(inputs, combo))
        prob = 1.0
        for pin, value in base.items():
            prob *= _p_level(pad, probabilities, pin, value)
        disabled = [pin for pin in held_pins
                    if liberty_bool(pad.pins[pin]["three_state"], base)]
        for levels in itertools.product((0, 1), repeat=len(disabled)):
            values = dict(base) | dict(zip(disabled, levels))
            p_held = prob
            for pin, value in zip(disabled, levels):
                p_held *= _p_level(pad, probabilities, pin, value)
            _follow(pad, values)
            patterns.append(Pattern(values, inputs + disabled, p_held))
    return patterns


def _follow(pad: Pad, values: dict[str, int]) -> None:
    """Give every pin not yet valued the value of the pin it follows."""
    todo = [pin for pin in pad.pins if pin not in values]
    while todo:
        done = [pin for pin in todo if pad.pins[pin].get("follows") in values]
        if not done:
            raise DutyError(f"{pad.cell}: pins {todo} follow no valued pin "
                            f"(follows = {[pad.pins[p].get('follows') for p in todo]})")
        for pin in done:
            values[pin] = values[pad.pins[pin]["follows"]]
        todo = [pin for pin in todo if pin not in done]


def legal_expression(pad: Pad) -> str:
    """signoff's `legal` for the pad: the legal patterns on the pins that signoff drives
    (inputs and inout pins), as a sum of products; "" when every combination is legal."""
    driven = [pin for pin, spec in pad.pins.items()
              if spec["direction"] in ("input", "inout")]
    seen = []
    for pat in legal_patterns(pad, {pin: 0.5 for pin in driven + pad.three_state()}):
        key = tuple(pat.values[pin] for pin in driven)
        if key not in seen:
            seen.append(key)
    if len(seen) == 2 ** len(driven):
        return ""
    return " | ".join("(" + " & ".join(pin if v else f"!{pin}" for pin, v in zip(driven, key))
                      + ")" for key in sorted(seen))


def side_state(pad: Pad, related_pin: str, pin: str) -> dict[str, int]:
    """Levels at which the bench holds the other driven pins while related_pin -> pin is
    timed: the first held combination, in legal-pattern order, under which pin follows
    related_pin at both of its levels (R1: c2p -> pad with the driver enabled, pad -> p2c with
    it disabled)."""
    pats = legal_patterns(pad, {p: 0.5 for p in pad.inputs() + pad.three_state()})
    levels: dict[tuple, set] = {}
    for pat in pats:
        if related_pin not in pat.held or pin in pat.held:
            continue
        if pat.values[pin] != pat.values[related_pin]:
            continue
        side = tuple((p, pat.values[p]) for p in pat.held if p != related_pin)
        levels.setdefault(side, set()).add(pat.values[related_pin])
    for side, seen in levels.items():
        if seen == {0, 1}:
            return dict(side)
    raise DutyError(f"{pad.cell}: no legal pattern lets {pin} follow {related_pin}")


def top_node(prep: Prepared, node: str) -> str:
    return node if node in prep.ports else f"xdut.{node}"


def vth_vector(path: str, inner: str) -> str:
    """ngspice's name of the vth of a device of the prepared cell: its kit subckt's inner
    instance (kit [devices.*] inner, e.g. an OSDI n... or a BSIM4 m... line) under xdut.<path>."""
    return f"@{inner[0]}.xdut.{path}.{inner}[vth]"


def static_lines(kit: Kit, pad: Pad) -> str:
    """Sources that hold the pad's static control pins at their operating level in every deck
    (architecture section 2, design review R8): the level times the volts of the pin's domain.
    Ports that the pad file leaves open get no line."""
    lines = []
    for pin, spec in pad.static.items():
        if spec["domain"] not in kit.supplies:
            raise DutyError(f"{pad.cell} static pin {pin}: domain {spec['domain']!r} is no "
                            f"supply of kit {kit.name}")
        node = spice_name(pin)
        lines.append(f"V_static_{node} {node} 0 {kit.supplies[spec['domain']] * spec['level']:g}")
    return "\n".join(lines)


def check_ports(kit: Kit, pad: Pad, prep: Prepared) -> None:
    """Every port of the prepared cell is a supply of the kit, a pin, a static pin or a port
    that the pad file leaves open; any other would float unstated."""
    known = set(kit.supplies) | {spice_name(p) for p in [*pad.pins, *pad.static, *pad.open]}
    stray = [port for port in prep.ports if port not in known]
    if stray:
        raise DutyError(f"{pad.cell}: port(s) {stray} are no supply, pin, static pin or open "
                        "port of the pad file")


@dataclass
class DeviceDuty:
    path: str
    model: str
    domain: str
    vth0_v: float          # |Vth| from the operating point, probability-weighted over stress
    stress_vgs_v: float    # |Vgs| under stress, probability-weighted
    ps: float


def supply_lines(kit: Kit, ports: list[str]) -> str:
    lines = []
    for net, volts in kit.supplies.items():
        if net in ports:
            lines.append(f"V{net} {net} 0 {volts:g}")
    return "\n".join(lines)


def fixed_nets(kit: Kit, pad: Pad, prep: Prepared, pat: Pattern) -> dict[str, float]:
    """The nets that the bench drives in a pattern, with their volts: the supplies, the static
    control pins at their operating levels, and the pins that the pattern holds (inputs, and
    three-state pins while disabled); net names as the prepared netlist writes them."""
    fixed = {net: volts for net, volts in kit.supplies.items() if net in prep.ports}
    for pin, spec in pad.static.items():
        fixed[spice_name(pin)] = kit.supplies[spec["domain"]] * spec["level"]
    for pin in pat.held:
        fixed[spice_name(pin)] = kit.supplies[pad.pins[pin]["domain"]] * pat.values[pin]
    return fixed


@dataclass
class DutyRun:
    duties: list[DeviceDuty]
    records: list[dict]          # one a PMOS and pattern
    patterns: list[Pattern]
    user_s: float                # ngspice seconds of the run that made the operating points
    wall_s: float
    cached: bool                 # the operating points came from the run cache
    made_at: str                 # of cached operating points: when their run was made (UTC)
    check: switchlevel.Check     # what the switch-level cross-check compared


def compute(kit: Kit, pad: Pad, prep: Prepared, netlist: Path, probabilities: dict[str, float],
            temp_k: float, folder: Path) -> tuple[list[DeviceDuty], list[dict]]:
    """Duty cycle of every PMOS of the prepared cell, and the per-pattern records."""
    done = run(kit, pad, prep, netlist, probabilities, temp_k, folder)
    return done.duties, done.records


def run(kit: Kit, pad: Pad, prep: Prepared, netlist: Path, probabilities: dict[str, float],
        temp_k: float, folder: Path) -> DutyRun:
    """Duty cycle of every PMOS of the prepared cell from one operating point a legal pattern,
    cross-checked against the switch-level logic of the network (architecture section 6)."""
    patterns = legal_patterns(pad, probabilities)
    inner = {name: spec["inner"] for name, spec in kit.devices.items()}
    three_state = pad.three_state()
    followers = [pin for pin in pad.pins if pin not in pad.inputs()]
    vectors = [f"v({spice_name(pin)})" for pin in followers]
    for p in prep.pmos:
        vectors += [f"v({top_node(prep, node)})" for node in (p.drain, p.gate, p.source)]
        vectors.append(vth_vector(p.path, inner[p.model]))
    vectors = list(dict.fromkeys(vectors))          # each once: a print costs time per vector
    prints = [f"print {' '.join(vectors[i:i + PRINT_BATCH])}"
              for i in range(0, len(vectors), PRINT_BATCH)]
    loop = []
    for k, pat in enumerate(patterns):
        for pin in pad.inputs() + three_state:
            volts = kit.supplies[pad.pins[pin]["domain"]] * pat.values[pin]
            loop.append(f"alter v_{spice_name(pin)} dc = {volts:g}")
        for pin in three_state:   # held by the board while disabled, else released (R1)
            loop.append(f"alter r_hold_{spice_name(pin)} = "
                        f"{R_HELD if pin in pat.held else R_RELEASED:g}")
        loop.append("op")
        loop.append(f"echo PATTERN {k}")
        loop += prints
        loop.append("destroy all")
    check_ports(kit, pad, prep)
    inputs = [f"V_{spice_name(pin)} {spice_name(pin)} 0 0" for pin in pad.inputs()]
    inputs += [f"V_{n} {n}_board 0 0\nR_hold_{n} {n}_board {n} {R_RELEASED:g}"
               for n in map(spice_name, three_state)]
    if pad.static:
        inputs.append(static_lines(kit, pad))
    deck = spice.render("logic_op.sp", cell=pad.cell, corner=f"{temp_k:g} K",
                        model_lines=spice.model_lines(kit), netlist=str(netlist),
                        temp_c=f"{temp_k - 273.15:.4f}", options=kit.spice_options,
                        supply_lines=supply_lines(kit, prep.ports), input_lines="\n".join(inputs),
                        ports=" ".join(prep.ports), loop="\n".join(loop))
    result = spice.run(kit, folder, deck, "logic_op.sp", op_stepping=True, cache=True)
    blocks = re.split(r"^PATTERN (\d+)\s*$", result.log, flags=re.M)
    if len(blocks) != 2 * len(patterns) + 1:
        raise DutyError(f"{folder}: expected {len(patterns)} pattern blocks in the log")
    per_pattern = []
    for k, pat in enumerate(patterns):
        vals = spice.printed_values(blocks[2 + 2 * k])
        for pin in followers:
            if pin in pat.held:
                continue
            rail = kit.supplies[pad.pins[pin]["domain"]]
            got = vals.get(f"v({spice_name(pin)})")
            if got is None or abs(got - rail * pat.values[pin]) > FOLLOW_SHARE * rail:
                raise DutyError(f"{pad.cell} pattern {pat.when(pad)}: {pin} is at {got} V, "
                                f"not within {FOLLOW_SHARE:.0%} of {rail * pat.values[pin]:g} V "
                                "that it follows")
        per_pattern.append(vals)
    duties: list[DeviceDuty] = []
    records = []
    stressed_in: list[dict[str, bool]] = [{} for _ in patterns]
    vth_in: list[dict[str, float]] = [{} for _ in patterns]
    for p in prep.pmos:
        ps = wvgs = wvth = 0.0
        vth_any = None
        for k, pat in enumerate(patterns):
            vals = per_pattern[k]
            try:
                vd = vals[f"v({top_node(prep, p.drain)})"]
                vg = vals[f"v({top_node(prep, p.gate)})"]
                vs = vals[f"v({top_node(prep, p.source)})"]
                vth = abs(vals[vth_vector(p.path, inner[p.model])])
            except KeyError as err:
                raise DutyError(f"{p.path}, pattern {pat.values}: {err.args[0]} not printed") \
                    from None
            vsrc = max(vd, vs)               # a PMOS's source is its higher terminal
            vgs = vg - vsrc
            stressed = vgs < -vth
            records.append({"device": p.path, "pattern": pat.values, "p": pat.probability,
                            "vgs_v": vgs, "vth_v": vth, "stressed": stressed})
            stressed_in[k][p.path] = stressed
            vth_in[k][p.path] = vth
            vth_any = vth if vth_any is None else vth_any
            if stressed:
                ps += pat.probability
                wvgs += pat.probability * (-vgs)
                wvth += pat.probability * vth
        domain = p.bulk if p.bulk in prep.ports else "internal"
        if ps > 0:
            duties.append(DeviceDuty(p.path, p.model, domain, wvth / ps, wvgs / ps, ps))
        else:
            duties.append(DeviceDuty(p.path, p.model, domain, vth_any, 0.0, 0.0))
    check = cross_check(kit, pad, prep, patterns, per_pattern, vth_in, stressed_in)
    return DutyRun(duties, records, patterns, result.user_s, result.wall_s,
                   result.cached, result.made_at, check)


def cross_check(kit: Kit, pad: Pad, prep: Prepared, patterns: list[Pattern],
                per_pattern: list[dict[str, float]], vth_in: list[dict[str, float]],
                stressed_in: list[dict[str, bool]]) -> switchlevel.Check:
    """The switch-level logic against the operating points, pattern by pattern, on every PMOS
    whose gate is a digital net (switchlevel.cross_check); an error names device and pattern."""
    net = switchlevel.network(kit, prep)
    top_rail = max(kit.supplies.values())
    bulk_volts = {p.path: kit.supplies.get(p.bulk, top_rail) for p in prep.pmos}
    check = switchlevel.Check()
    for k, pat in enumerate(patterns):
        levels = switchlevel.evaluate(net, fixed_nets(kit, pad, prep, pat))
        op_volts = {}
        for p in prep.pmos:
            for node in (p.gate, p.drain, p.source):
                op_volts[node] = per_pattern[k][f"v({top_node(prep, node)})"]
        switchlevel.cross_check(pad.cell, prep.pmos, pat.when(pad), levels, op_volts, vth_in[k],
                                bulk_volts, stressed_in[k], check)
    return check

"""Switch-level logic of a pad's control network (architecture section 6, design review R3).

The flattened netlist is read as switches: a MOS channel joins its drain and source, a resistor
(the kit file's [switch_level] conducting models) joins its first two nodes, a diode or capacitor
([switch_level] open models) joins nothing; any other model is an error. A net is fixed when the
bench drives it (supplies, input and held pins, static controls); every other net takes, pass by
pass, the level of the fixed nets that reach it through channels that are on:

- an NMOS is on when its gate is above its bulk by more than ON_MARGIN_V, off when not, unknown
  when its gate is unknown; a PMOS likewise below its bulk;
- a net that on-channels join to fixed nets of one level takes that level, even where channels
  that are unknown join it to others (a ratioed stage, such as the cross-coupled pair of a level
  shifter, settles so); fixed nets of two levels make a fight, and the net is unknown;
- a high level that reaches a net only through an NMOS, or a low level only through a PMOS,
  arrives degraded by a threshold: the net is unknown (an analog value);
- a net that no on-channel joins to a fixed net is unknown (unknown channels) or floating.

A pass uses the levels of the pass before; the passes stop when nothing changes, and a network
that still changes after MAX_PASSES passes is an error naming the nets that change. The levels
are the supplies' voltages, so a 3.3 V PMOS whose gate is at a 1.2 V high is on, as it is in the
operating point.

The cross-check compares, on every PMOS whose gate is a digital net (a known level here), that
level and the stress decision with the operating point of the same pattern; a disagreement is an
error naming the device and the pattern.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from .kit import Kit
from .netlist import Prepared

ON_MARGIN_V = 0.5   # below the smallest gap between two supply levels of either kit (1.2 V)
MAX_PASSES = 200    # a count: passes of the whole network before it is declared unsettled
GATE_SHARE = 0.10   # a digital gate agrees with the operating point within this share of the
                    # PMOS's bulk supply (duty.FOLLOW_SHARE, the same bound as a following pin)


class SwitchLevelError(Exception):
    pass


@dataclass(frozen=True)
class Channel:
    path: str
    kind: str              # "nmos", "pmos" or "res"
    a: str
    b: str
    gate: str | None = None
    bulk: str | None = None


@dataclass
class Network:
    cell: str
    channels: list[Channel]
    nets: list[str]


def network(kit: Kit, prep: Prepared) -> Network:
    """The channels of the prepared cell; an instance of a model that the kit file does not
    class (device, conducting or open) is an error naming it."""
    spec = kit.raw.get("switch_level")
    if not isinstance(spec, dict):
        raise SwitchLevelError(f"kits/{kit.name}.toml has no [switch_level] table")
    conducting = set(spec.get("conducting", []))
    opened = set(spec.get("open", []))
    unknown_keys = set(spec) - {"conducting", "open"}
    if unknown_keys:
        raise SwitchLevelError(f"kits/{kit.name}.toml [switch_level]: unknown key(s) "
                               f"{sorted(unknown_keys)}")
    channels = []
    nets: set[str] = set()
    for leaf in prep.leaves:
        dev = kit.devices.get(leaf.model)
        if dev is not None:
            if len(leaf.nodes) != 4:
                raise SwitchLevelError(f"{leaf.path}: a MOS device needs 4 nodes, has {leaf.nodes}")
            d, g, s, b = leaf.nodes
            channels.append(Channel(leaf.path, dev["kind"], d, s, g, b))
            nets.update((d, g, s, b))
        elif leaf.model in conducting:
            if len(leaf.nodes) < 2:
                raise SwitchLevelError(f"{leaf.path}: a resistor needs 2 nodes, has {leaf.nodes}")
            channels.append(Channel(leaf.path, "res", leaf.nodes[0], leaf.nodes[1]))
            nets.update(leaf.nodes[:2])
        elif leaf.model in opened:
            continue
        else:
            raise SwitchLevelError(f"{prep.cell}: {leaf.path} is a {leaf.model}, which "
                                   f"kits/{kit.name}.toml [switch_level] does not class")
    return Network(prep.cell, channels, sorted(nets))


@dataclass(frozen=True)
class Level:
    volts: float | None    # the level of a digital net; None where it is not digital
    state: str             # "fixed", "driven", "fight", "degraded", "unknown", "floating"


def _state(ch: Channel, volts: dict[str, float | None]) -> bool | None:
    """On (True), off (False) or unknown (None)."""
    if ch.kind == "res":
        return True
    g, b = volts.get(ch.gate), volts.get(ch.bulk)
    if g is None or b is None:
        return None
    if ch.kind == "nmos":
        return g - b > ON_MARGIN_V
    return b - g > ON_MARGIN_V


class _Union:
    def __init__(self):
        self.parent: dict[str, str] = {}

    def find(self, x: str) -> str:
        root = x
        while self.parent.get(root, root) != root:
            root = self.parent[root]
        while self.parent.get(x, x) != root:
            self.parent[x], x = root, self.parent[x]
        return root

    def join(self, a: str, b: str) -> None:
        ra, rb = self.find(a), self.find(b)
        if ra != rb:
            self.parent[ra] = rb


def _sources(channels: list[tuple[Channel, bool | None]], fixed: dict[str, float],
             take) -> tuple[_Union, dict[str, set[float]]]:
    """Groups of free nets joined by the channels that take() keeps, and the fixed levels that
    reach each group. A fixed net joins no two groups."""
    union = _Union()
    for ch, on in channels:
        if take(ch, on) and ch.a not in fixed and ch.b not in fixed:
            union.join(ch.a, ch.b)
    reach: dict[str, set[float]] = {}
    for ch, on in channels:
        if not take(ch, on):
            continue
        for free, other in ((ch.a, ch.b), (ch.b, ch.a)):
            if free not in fixed and other in fixed:
                reach.setdefault(union.find(free), set()).add(fixed[other])
    return union, reach


def evaluate(net: Network, fixed: dict[str, float]) -> dict[str, Level]:
    """Every net's level with the given nets fixed (volts)."""
    free = [n for n in net.nets if n not in fixed]
    volts: dict[str, float | None] = {n: None for n in free} | dict(fixed)
    levels: dict[str, Level] = {}
    for _ in range(MAX_PASSES):
        states = [(ch, _state(ch, volts)) for ch in net.channels]
        on_u, on_reach = _sources(states, fixed, lambda ch, on: on is True)
        up_u, up_reach = _sources(states, fixed,
                                  lambda ch, on: on is True and ch.kind in ("pmos", "res"))
        dn_u, dn_reach = _sources(states, fixed,
                                  lambda ch, on: on is True and ch.kind in ("nmos", "res"))
        any_u, any_reach = _sources(states, fixed, lambda ch, on: on is not False)
        new: dict[str, Level] = {}
        for n in free:
            seen = on_reach.get(on_u.find(n), set())
            if len(seen) == 1:
                v = next(iter(seen))
                full = (up_reach if v > 0 else dn_reach).get(
                    (up_u if v > 0 else dn_u).find(n), set())
                new[n] = Level(v, "driven") if v in full else Level(None, "degraded")
            elif seen:
                new[n] = Level(None, "fight")
            elif any_reach.get(any_u.find(n)):
                new[n] = Level(None, "unknown")
            else:
                new[n] = Level(None, "floating")
        changed = [n for n in free if levels.get(n) != new[n]]
        levels = new
        if not changed:
            return {n: Level(v, "fixed") for n, v in fixed.items()} | levels
        volts = {n: levels[n].volts for n in free} | dict(fixed)
    raise SwitchLevelError(f"{net.cell}: the switch-level network still changes after "
                           f"{MAX_PASSES} passes, at {sorted(changed)[:8]}")


@dataclass
class Check:
    """What the cross-check compared: PMOS-pattern pairs with a digital gate, and those
    with a gate that is not digital (analog bias, fights, floating), by device."""
    digital: int = 0
    analog: dict[str, list[str]] = field(default_factory=dict)   # device -> its gate states


def cross_check(cell: str, pmos: list, pattern_name: str, levels: dict[str, Level],
                op_volts: dict[str, float], vth: dict[str, float], bulk_volts: dict[str, float],
                stressed: dict[str, bool], check: Check) -> None:
    """Compare one pattern's switch-level levels with its operating point on every PMOS whose
    gate is digital. op_volts: the operating point's voltage of each flattened net that a PMOS
    touches; vth: |Vth0| per device; bulk_volts: the supply voltage of each device's bulk;
    stressed: the operating point's stress decision per device. Raises SwitchLevelError naming the
    device and pattern on the first disagreement."""
    for p in pmos:
        gate = levels.get(p.gate)
        if gate is None:
            raise SwitchLevelError(f"{cell}: {p.path}'s gate net {p.gate} has no switch-level "
                                   "level")
        if gate.volts is None:
            check.analog.setdefault(p.path, []).append(f"{pattern_name}: {gate.state}")
            continue
        check.digital += 1
        for node in (p.gate, p.drain, p.source):
            if node not in op_volts:
                raise SwitchLevelError(f"{cell} pattern {pattern_name}: no operating-point "
                                       f"voltage of {node} ({p.path})")
        tol = GATE_SHARE * bulk_volts[p.path]
        vg = op_volts[p.gate]
        if abs(vg - gate.volts) > tol:
            raise SwitchLevelError(
                f"{cell} pattern {pattern_name}: {p.path}'s gate {p.gate} is at {gate.volts:g} V "
                f"by switch-level logic and at {vg:.4g} V in the operating point (bound "
                f"{tol:.3g} V)")
        ends = [levels[n].volts for n in (p.drain, p.source)]
        if any(v is None for v in ends):
            continue        # a stack's inner net with no level: only the gate is compared
        sw_stressed = max(ends) - gate.volts > vth[p.path]
        if sw_stressed != stressed[p.path]:
            raise SwitchLevelError(
                f"{cell} pattern {pattern_name}: {p.path} is "
                f"{'stressed' if sw_stressed else 'not stressed'} by switch-level logic "
                f"(gate {gate.volts:g} V, source {max(ends):g} V, |Vth0| {vth[p.path]:.3g} V) "
                f"and {'stressed' if stressed[p.path] else 'not stressed'} in the operating point")

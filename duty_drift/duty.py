"""Duty cycle per PMOS from one ngspice operating point a legal input pattern (architecture
section 6, design review R1, R3). A PMOS is under stress in a pattern when its channel is on:
Vgs below -|Vth0|, with Vgs from the operating point and |Vth0| the model's own vth there.
ps is the summed probability of the patterns that stress it (exact enumeration)."""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from . import spice
from .kit import Kit, Pad
from .netlist import Prepared


class DutyError(Exception):
    pass


@dataclass
class Pattern:
    values: dict[str, int]       # input pin -> logic value
    probability: float


def legal_patterns(pad: Pad, probabilities: dict[str, float]) -> list[Pattern]:
    """Every combination of the pad's input pins, with P(pin at its active level) from
    probabilities; output pins follow the driver (R1) and get no source."""
    inputs = pad.inputs()
    unknown = set(probabilities) - set(pad.pins)
    for pin in inputs:
        if pin not in probabilities:
            raise DutyError(f"{pad.cell}: no probability given for input pin {pin}")
        p = probabilities[pin]
        if not 0.0 <= p <= 1.0:
            raise DutyError(f"{pad.cell}: probability of {pin} is {p}, outside [0, 1]")
    del unknown  # pins of other pads may be given in one age point
    patterns = []
    for combo in itertools.product((0, 1), repeat=len(inputs)):
        prob = 1.0
        for pin, value in zip(inputs, combo):
            active = 1 if pad.pins[pin]["active"] == "high" else 0
            p_active = probabilities[pin]
            prob *= p_active if value == active else 1.0 - p_active
        patterns.append(Pattern(dict(zip(inputs, combo)), prob))
    return patterns


def top_node(prep: Prepared, node: str) -> str:
    return node if node in prep.ports else f"xdut.{node}"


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


def compute(kit: Kit, pad: Pad, prep: Prepared, netlist: Path, probabilities: dict[str, float],
            temp_k: float, folder: Path) -> tuple[list[DeviceDuty], list[dict]]:
    """Duty cycle of every PMOS of the prepared cell, and the per-pattern records."""
    patterns = legal_patterns(pad, probabilities)
    inner = {name: spec["inner"] for name, spec in kit.devices.items()}
    loop = []
    for k, pat in enumerate(patterns):
        for pin, value in pat.values.items():
            volts = kit.supplies[pad.pins[pin]["domain"]] * value
            loop.append(f"alter v_{pin} dc = {volts:g}")
        loop.append("op")
        loop.append(f"echo PATTERN {k}")
        for p in prep.pmos:
            for node in (p.drain, p.gate, p.source):
                loop.append(f"print v({top_node(prep, node)})")
            loop.append(f"print @n.xdut.{p.path}.{inner[p.model]}[vth]")
        loop.append("destroy all")
    inputs = "\n".join(f"V_{pin} {pin} 0 0" for pin in pad.inputs())
    deck = spice.render("logic_op.sp", cell=pad.cell, corner=f"{temp_k:g} K",
                        model_lines=spice.model_lines(kit), netlist=str(netlist),
                        temp_c=f"{temp_k - 273.15:.4f}", options=kit.spice_options,
                        supply_lines=supply_lines(kit, prep.ports), input_lines=inputs,
                        ports=" ".join(prep.ports), loop="\n".join(loop))
    result = spice.run(kit, folder, deck, "logic_op.sp")
    blocks = re.split(r"^PATTERN (\d+)\s*$", result.log, flags=re.M)
    if len(blocks) != 2 * len(patterns) + 1:
        raise DutyError(f"{folder}: expected {len(patterns)} pattern blocks in the log")
    per_pattern = []
    for k in range(len(patterns)):
        per_pattern.append(spice.printed_values(blocks[2 + 2 * k]))
    duties: list[DeviceDuty] = []
    records = []
    for p in prep.pmos:
        ps = wvgs = wvth = 0.0
        vth_any = None
        for k, pat in enumerate(patterns):
            vals = per_pattern[k]
            try:
                vd = vals[f"v({top_node(prep, p.drain)})"]
                vg = vals[f"v({top_node(prep, p.gate)})"]
                vs = vals[f"v({top_node(prep, p.source)})"]
                vth = abs(vals[f"@n.xdut.{p.path}.{inner[p.model]}[vth]"])
            except KeyError as err:
                raise DutyError(f"{p.path}, pattern {pat.values}: {err.args[0]} not printed") \
                    from None
            vsrc = max(vd, vs)               # a PMOS's source is its higher terminal
            vgs = vg - vsrc
            stressed = vgs < -vth
            records.append({"device": p.path, "pattern": pat.values, "p": pat.probability,
                            "vgs_v": vgs, "vth_v": vth, "stressed": stressed})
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
    return duties, records

"""Characterisation of one pad at one corner (architecture sections 5, 8): netlist with the
corner's shifts, one ngspice session per arc looping over the grid, pin capacitance, and the
result as a dict that liberty.write_cell_fragment takes."""
from __future__ import annotations

import hashlib
import inspect
import json
import re
import shutil
import sys
import time
from collections.abc import Callable
from dataclasses import dataclass, asdict
from pathlib import Path

import numpy as np

from . import atomic, duty, jobslots, liberty, measure, netlist, progress, spice, stress, tables
from . import cache as run_cache
from .agepoint import AgePoint, Corner
from .kit import ROOT, Kit, Pad

BUILD = ROOT / "build"
REFINE_PCT = 2.0          # a grid interval whose midpoint misses bilinear interpolation by more
REFINE_PASSES = 2         # than this gets its midpoint added; passes are a count
REFINE_FLOOR_NS = 0.001   # and by more than 1 ps (delays near zero change sign)
# How a missed cell refines (the kit's refine_rule): "both" adds the midpoint of both axes;
# "edges" simulates the cell's edge midpoints and adds the axis whose own interpolation misses
# there (refine_axes)
REFINE_RULES = ("both", "edges")
ARC_PCT, ARC_NS = 5.0, 0.002   # signoff's arc bound (signoff/sg13g2_pads.limits.toml), for the figure


class CharError(Exception):
    pass


# The make targets whose jobs run ngspice (duty-drift netlist, characterise, duty): each names
# its own run folders and intermediate netlists, so that jobs side by side share no path.
TARGETS = ("netlist", "characterise", "duty")


def _target(target: str) -> str:
    if target not in TARGETS:
        raise CharError(f"target {target!r} is not one of {', '.join(TARGETS)}")
    return target


def netlist_path(corner: str, cell: str) -> Path:
    return BUILD / "netlists" / corner / f"{cell}.sp"


def fresh_netlist_path(corner: str, target: str, cell: str, part: str | None = None) -> Path:
    """The netlist without shifts that a target's operating points run on, at a corner (a part's
    target, one arc, in a folder of its own)."""
    folder = BUILD / "netlists" / "_fresh" / corner / _target(target)
    return (folder if part is None else folder / part) / f"{cell}.sp"


def run_folder(kit: str, cell: str, corner: str, what: str, target: str = "characterise",
               part: str | None = None) -> Path:
    """build/run/<kit>/<cell>/<corner>/<target>/<what>, and for a part's target (one arc, design
    review R9) build/run/<kit>/<cell>/<corner>/<target>/<part>/<what>, so that the targets of
    one cell and corner share no run folder; the arcs' and pin capacitances' decks run under
    target characterise only."""
    folder = BUILD / "run" / kit / cell / corner / _target(target)
    return (folder if part is None else folder / part) / what


@dataclass
class Shifted:
    duties: list[duty.DeviceDuty]
    shifts_v: dict[str, float]
    run: duty.DutyRun


def shifts_for(kit: Kit, pad: Pad, prep: netlist.Prepared, age: AgePoint, corner: Corner,
               target: str, part: str | None = None) -> Shifted:
    """Duty per PMOS at the stress temperature (an .op per legal pattern on the fresh netlist),
    then dVth per PMOS from Eqs. (3)-(5). The fresh netlist and the run folder are those of the
    corner and the make target (TARGETS)."""
    fresh = fresh_netlist_path(corner.name, target, pad.cell, part)
    atomic.write_text(fresh, netlist.render(prep, {},
                                            [f"fresh netlist of {pad.cell} for the duty run"]))
    done = duty.run(kit, pad, prep, fresh, age.probabilities, corner.temp_k,
                    run_folder(kit.name, pad.cell, corner.name, "logic_op", target, part))
    duties = done.duties
    shifts = {}
    for d in duties:
        if corner.lifetime_s == 0 or d.ps == 0:
            shifts[d.path] = 0.0
            continue
        tox = stress.tox_nm_from_toml(kit.raw, kit.devices[d.model]["oxide"])
        shifts[d.path] = stress.delta_vth(d.ps, corner.lifetime_s, d.vth0_v, d.stress_vgs_v,
                                          tox, corner.temp_k, age.eta_ref, age.nbti(kit))
    return Shifted(duties, shifts, done)


def write_netlist(kit: Kit, pad: Pad, age: AgePoint, corner: Corner, *,
                  target: str = "characterise", part: str | None = None
                  ) -> tuple[Path, netlist.Prepared, Shifted]:
    """The corner's netlist with its shift sources, build/netlists/<corner>/<cell>.sp, written
    by target netlist or characterise (whose duty run it names). Its text is the circuit's
    alone: the same under every run."""
    prep = netlist.prepare(kit, pad.cell)
    shifted = shifts_for(kit, pad, prep, age, corner, target, part)
    path = netlist_path(corner.name, pad.cell)
    # Write no run id or time here: every deck that names this file is keyed by its bytes
    # (duty_drift.cache), so a run id would make each run miss the cache.
    header = [f"{pad.cell}, kit {kit.name}, corner {corner.name}: generated by duty-drift "
              f"(duty-drift netlist --kit {kit.name} --corner {corner.name} --cell {pad.cell}); "
              "do not edit",
              f"age_point_hash {age.hash(corner, kit.raw)}",
              f"stress temperature {corner.temp_k:g} K, lifetime {corner.lifetime_s:g} s",
              "each vdvth_<instance> source shifts that PMOS's |Vth| by its value in volts"]
    atomic.write_text(path, netlist.render(prep, shifted.shifts_v, header))
    return path, prep, shifted


def supply_and_static(kit: Kit, prep: netlist.Prepared) -> str:
    return duty.supply_lines(kit, prep.ports)


def held_lines(kit: Kit, pad: Pad, held: dict[str, int]) -> str:
    """Sources that hold pins at a level while another pin is timed: an input directly, a
    three-state pin through the board's duty.R_HELD (as in the .op of its legal patterns); and
    the pad's static control pins at their operating level (duty.static_lines)."""
    lines = []
    for pin, level in held.items():
        volts = kit.supplies[pad.pins[pin]["domain"]] * level
        n = netlist.spice_name(pin)
        if pin in pad.three_state():
            lines += [f"V_board_{n} {n}_board 0 {volts:g}",
                      f"R_hold_{n} {n}_board {n} {duty.R_HELD:g}"]
        else:
            lines.append(f"V_held_{n} {n} 0 {volts:g}")
    if pad.static:
        lines.append(duty.static_lines(kit, pad))
    return "\n".join(lines)


# Three-state arcs (decks/three_state.sp states these in its first lines).
PULL_OHM = 1000.0          # pull to the other rail: holds the pad before an enable, loads a disable
RELEASE_SHARE = 0.10       # a disable ends when the driver's current has fallen to this share
VOLTAGE_SHARE = 0.10       # second figure: the pad has left its driven level by this share of the swing
DRIVER_MIN_SHARE = 0.5     # before a disable the driver carries at least this share of swing / pull
ENABLE_TD_NS = 1.0         # the enable edge starts here; the pull is released before it
RELEASE_AT_NS, RELEASE_RAMP_NS = 0.3, 0.2
DISABLE_TD_NS = 0.5
DRIVEN_SHARE = 0.10        # before a disable, the driver holds the pad within this share of its rail


def step_class(kit: Kit, pad: Pad, arc: dict) -> str:
    """The arc's class of transient settings (kit.STEP_CLASSES)."""
    if arc["timing_type"] != "combinational":
        return arc["timing_type"]
    v_rel = kit.supplies[pad.pins[arc["related_pin"]]["domain"]]
    v_out = kit.supplies[pad.pins[arc["pin"]]["domain"]]
    return "pad_to_core" if v_out < v_rel else "core_to_pad"


def steps_per_stop(kit: Kit, pad: Pad, arc: dict) -> float:
    """The count of max steps in a transient's stop time for the arc's class, from the kit's
    [transient] table (chosen by the step study, duty_drift/stepstudy.py)."""
    cls = step_class(kit, pad, arc)
    if cls not in kit.steps_per_stop:
        raise CharError(f"kit {kit.name}: no transient.steps_per_stop.{cls} (no step study of "
                        f"this class yet), for {pad.cell} {arc_key(arc)}")
    return kit.steps_per_stop[cls]


def shift_alter_lines(prep: netlist.Prepared, shifts_v: dict[str, float]) -> list[str]:
    """ngspice control lines that set the shift source of each named PMOS to its value (volts),
    in the running session, with no reset (architecture section 5, design review R10): the
    netlist's sources are independent V sources inside the instance Xdut."""
    known = {p.path: p for p in prep.pmos}
    unknown = sorted(set(shifts_v) - set(known))
    if unknown:
        raise CharError(f"{prep.cell}: shift given for devices that are not its PMOS: "
                        f"{unknown[:5]}")
    return [f"alter @v.xdut.{known[path].source_name}[dc] = {value:.6g}"
            for path, value in shifts_v.items()]


# user seconds above this share of the wall seconds (plus a second) mean ngspice ran on more
# than one thread
ONE_THREAD_SHARE = 1.2


def check_one_thread(user_s: float, wall_s: float, what: str) -> None:
    """ngspice runs on one thread: its user time may not exceed its wall time (a share for
    the clock's grain); a run that did is an error."""
    if user_s > ONE_THREAD_SHARE * wall_s + 1.0:
        raise CharError(f"{what}: ngspice took {user_s:.1f} s user in {wall_s:.1f} s wall, more "
                        "than one thread")


# The functions whose code turns a session's waveform files into measurements, and the
# constants that they read.
MEASURING = ("_sweep_combinational", "sweep_three_state", "disable_edge", "pin_capacitance",
             "run_measured", "_encode", "_decode")
MEASURING_CONSTANTS = ("PULL_OHM", "RELEASE_SHARE", "VOLTAGE_SHARE", "DRIVER_MIN_SHARE",
                       "ENABLE_TD_NS", "RELEASE_AT_NS", "RELEASE_RAMP_NS", "DISABLE_TD_NS",
                       "DRIVEN_SHARE", "ONE_THREAD_SHARE")


def measurement_sha256() -> str:
    """A hash of the code that turns a session's waveform files into measurements: measure.py,
    the source of this module's MEASURING functions and the values of its MEASURING_CONSTANTS
    (the shares and times that they read): part of a cached measurement's key."""
    module = sys.modules[__name__]
    digest = hashlib.sha256(Path(measure.__file__).read_bytes())
    for name in MEASURING:
        digest.update(inspect.getsource(getattr(module, name)).encode())
    constants = {k: repr(getattr(module, k)) for k in MEASURING_CONSTANTS}
    digest.update(json.dumps(constants, sort_keys=True).encode())
    return digest.hexdigest()


TRAN_TIME = re.compile(r"^\s*Transient analysis time\s*=\s*([-+0-9.eE]+)\s*$")


def transient_seconds(log: str) -> float | None:
    """ngspice's CPU seconds in transient analysis over the session, from the last
    `rusage trantime` line of its output (the count is cumulative); None when it printed none."""
    found = [float(m.group(1)) for m in map(TRAN_TIME.match, log.splitlines()) if m]
    if not found:
        return None
    if any(b < a for a, b in zip(found, found[1:])):
        raise CharError(f"ngspice's transient seconds fall within a session: {found[:6]}")
    return found[-1]


def run_measured(kit: Kit, folder: Path, deck: str, deck_name: str,
                 measure_fn: Callable[[Path], object], what: str,
                 on_line: Callable[[str], None] | None = None,
                 op_stepping: bool = False) -> tuple[object, dict]:
    """One ngspice session and its measurements, through the run cache (duty_drift.cache): the
    key is the deck, every file it names, the start-up file, ngspice's version and
    measurement_sha256(); a hit returns the stored measurements without running ngspice. A miss
    runs the deck (spice.run), checks one thread, measures (measure_fn(folder), JSON values) and
    stores both. Returns the measurements and the cost {user_s, wall_s, cached, tran_s,
    op_stepped}, tran_s being ngspice's transient seconds (transient_seconds; None where the deck
    prints none). op_stepping: a transient's operating point that ngspice solves by gmin or
    source stepping after a singular-matrix warning is accepted (spice.failure_lines), as for
    operating-point decks; the surrogate's sessions only (sampling.py). op_stepped counts the
    steppings that ngspice's messages note as completed."""
    version = run_cache.ngspice_version(shutil.which("ngspice"))
    if version is None:
        raise spice.SpiceError("ngspice is not on PATH")
    init = spice.spiceinit_text(kit)
    inputs = run_cache.key_inputs(folder, deck_name, deck, init, version)
    inputs["measurement_sha256"] = measurement_sha256()
    key = run_cache.key_of(inputs)
    hit = run_cache.lookup(key, inputs)
    if hit is not None:
        if hit.results is None:
            raise CharError(f"{what}: cache entry {hit.folder} holds no measurements")
        bad = spice.failure_lines(hit.log, op_stepping) + spice.failure_lines(hit.messages,
                                                                               op_stepping)
        if bad:
            raise spice.SpiceError(f"{what}: cache entry {hit.folder}: {bad[0]}")
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        (folder / deck_name).write_text(deck)
        (folder / "cache.txt").write_text(f"ngspice run cache hit: entry {hit.folder}, made "
                                          f"{hit.made_at}\n")
        if on_line is not None:
            for line in hit.log.splitlines():
                on_line(line)
        return hit.results, {"user_s": hit.user_s, "wall_s": hit.wall_s, "cached": True,
                             "tran_s": transient_seconds(hit.log),
                             "op_stepped": spice.steppings_completed(hit.messages)}
    res = spice.run(kit, folder, deck, deck_name, op_stepping=op_stepping, on_line=on_line)
    check_one_thread(res.user_s, res.wall_s, what)
    results = measure_fn(folder)
    messages = spice.run_messages(folder)
    run_cache.store(key, inputs, res.log, messages, res.user_s, res.wall_s, folder,
                    results=results)
    return results, {"user_s": res.user_s, "wall_s": res.wall_s, "cached": False,
                     "tran_s": transient_seconds(res.log),
                     "op_stepped": spice.steppings_completed(messages)}


def _encode(values: dict) -> list:
    return [[k[0], k[1], k[2], v] for k, v in values.items()]


def _decode(rows: list) -> dict:
    return {(int(j), float(s), float(c)): dict(v) for j, s, c, v in rows}


@dataclass
class Point:
    slew: float   # ns, index_1
    load: float   # pF, index_2


def _vectors(prep: netlist.Prepared, shift_vectors: list[dict[str, float]] | None
             ) -> list[list[str]]:
    """The alter lines of each shift vector; None: one vector, the netlist's own values."""
    if shift_vectors is None:
        return [[]]
    if not shift_vectors:
        raise CharError(f"{prep.cell}: an empty list of shift vectors")
    return [shift_alter_lines(prep, v) for v in shift_vectors]


def sweep(kit: Kit, pad: Pad, arc: dict, prep: netlist.Prepared, netlist_file: Path,
          corner: Corner, th: measure.Thresholds, points: list[Point], folder: Path,
          c_pad_pf: float | None = None, steps: float | None = None,
          on_line: Callable[[str], None] | None = None,
          shift_vectors: list[dict[str, float]] | None = None,
          op_stepping: bool = False) -> dict:
    """One ngspice session over the points; returns per (slew, load) the four table values
    (a disable arc adds its second figures, see sweep_three_state), and "_cost". c_pad_pf, the
    pad pin's own capacitance, is needed by disable arcs only. Each transient's max step is its
    stop time over `steps` (default: the kit's count for the arc's class, steps_per_stop). Point
    k of the loop ends with progress.point_written_line(k); on_line gets ngspice's output lines as
    they come (spice.run).

    shift_vectors: in the same session, the points are run once for each vector, whose values
    are set on the PMOS shift sources by alter before its points (no reset; design review R10);
    then the values are keyed (vector index, slew, load). None runs the netlist's own shifts
    once, keyed (slew, load). The session and its measurements go through the run cache
    (run_measured; op_stepping as there)."""
    if steps is None:
        steps = steps_per_stop(kit, pad, arc)
    vectors = _vectors(prep, shift_vectors)
    if arc["timing_type"] in ("three_state_enable", "three_state_disable"):
        got, cost = sweep_three_state(kit, pad, arc, prep, netlist_file, corner, th, points,
                                      folder, c_pad_pf, steps, on_line, vectors, op_stepping)
    else:
        got, cost = _sweep_combinational(kit, pad, arc, prep, netlist_file, corner, th, points,
                                         folder, steps, on_line, vectors, op_stepping)
    values: dict = {k if shift_vectors is not None else k[1:]: v for k, v in got.items()}
    values["_cost"] = cost | {"points": (1 if arc["timing_type"] == "combinational" else 2)
                              * len(points) * len(vectors)}
    return values


def _sweep_combinational(kit, pad, arc, prep, netlist_file, corner, th, points, folder, steps,
                         on_line, vectors, op_stepping=False):
    rel, out = arc["related_pin"], arc["pin"]
    v_in = kit.supplies[pad.pins[rel]["domain"]]
    v_out = kit.supplies[pad.pins[out]["domain"]]
    if arc["timing_type"] != "combinational" or arc["timing_sense"] != "positive_unate":
        raise CharError(f"{pad.cell} {rel}->{out}: {arc['timing_sense']} "
                        f"{arc['timing_type']} arcs are not built")
    side = held_lines(kit, pad, duty.side_state(pad, rel, out))
    loop = []
    plan = []
    k = 0
    for j, alters in enumerate(vectors):
        loop += alters
        for pt in points:
            ramp = measure.ramp_time(pt.slew, th)
            half = ramp + arc["settle_base_ns"] + arc["settle_ns_per_pf"] * pt.load
            td = 0.5
            period = 2 * half
            tstop = td + period
            wave = f"p{k}.txt"
            plan.append((j, pt, td, ramp, half, wave))
            loop.append(spice.render("delay_slew_point.sp", vin=f"{v_in:g}", td=f"{td:g}n",
                                     ramp=f"{ramp:.6g}n", width=f"{half - ramp:.6g}n",
                                     period=f"{period * 2:.6g}n", load=f"{pt.load:.6g}p",
                                     tstep=f"{tstop / steps:.4g}n", tstop=f"{tstop:.6g}n",
                                     tmax=f"{tstop / steps:.4g}n", wave=wave,
                                     related_pin=rel, pin=out).rstrip())
            loop.append(progress.point_written_line(k))
            k += 1
    deck = spice.render("delay_slew.sp", cell=pad.cell, related_pin=rel, pin=out,
                        corner=corner.name, model_lines=spice.model_lines(kit),
                        netlist=str(netlist_file), temp_c=f"{corner.temp_k - 273.15:.4f}",
                        options=kit.spice_options, supply_lines=supply_and_static(kit, prep),
                        static_lines=side, vin=f"{v_in:g}", ports=" ".join(prep.ports),
                        loop="\n".join(loop))

    def measured(folder: Path) -> list:
        values = {}
        for j, pt, td, ramp, half, wave in plan:
            what = (f"{pad.cell} {rel}->{out} {corner.name} slew {pt.slew:g} ns load "
                    f"{pt.load:g} pF" + (f" shift vector {j}" if len(vectors) > 1 else ""))
            t, vi, vo = measure.read_wrdata(folder / wave, 3)
            ns = 1e-9
            measure.settled(t, vo, td * ns, 0.0, v_out, what + " (start)")
            r = measure.edge(t, vi, vo, v_in, v_out, True, True, 0.0, th, what + " rise")
            measure.settled(t, vo, (td + half) * ns, v_out, v_out, what + " (high)")
            f = measure.edge(t, vi, vo, v_in, v_out, False, False, (td + half) * ns, th,
                             what + " fall")
            measure.settled(t, vo, t[-1], 0.0, v_out, what + " (end)")
            values[(j, pt.slew, pt.load)] = {
                "cell_rise": r.delay / ns, "rise_transition": r.transition / ns,
                "cell_fall": f.delay / ns, "fall_transition": f.transition / ns}
        return _encode(values)

    rows, cost = run_measured(kit, folder, deck, "delay_slew.sp", measured,
                              f"{pad.cell} {rel}->{out} {corner.name} in {folder}", on_line,
                              op_stepping)
    return _decode(rows), cost


def sweep_three_state(kit: Kit, pad: Pad, arc: dict, prep: netlist.Prepared,
                      netlist_file: Path, corner: Corner, th: measure.Thresholds,
                      points: list[Point], folder: Path, c_pad_pf: float | None,
                      steps: float, on_line: Callable[[str], None] | None,
                      vectors: list[list[str]], op_stepping: bool = False) -> tuple[dict, dict]:
    """One ngspice session over the points of an enable or disable arc, one transient an edge,
    the points run once per shift vector (its alter lines first). Enable: cell_rise and
    rise_transition with the data pin at 1, cell_fall and fall_transition with it at 0, the pad
    starting at the other rail. Disable: cell_rise (0 -> Z) with the data pin at 0 and the pull
    to the upper rail, cell_fall (1 -> Z) with it at 1 and the pull to 0; the driver's release
    (measure.release, with the pad pin's own capacitance c_pad_pf), and as second figures
    voltage_cell_rise and voltage_cell_fall: the pad leaving its driven level by VOLTAGE_SHARE
    of the swing (disable_edge). Returns the values keyed (vector index, slew, load) and the
    session's cost."""
    rel, out = arc["related_pin"], arc["pin"]
    kind = arc["timing_type"]
    enable = kind == "three_state_enable"
    if not enable and not (c_pad_pf is not None and c_pad_pf > 0):
        raise CharError(f"{pad.cell} {rel}->{out} {kind}: the release needs the pad pin's own "
                        f"capacitance (given {c_pad_pf!r} pF)")
    if out not in pad.three_state():
        raise CharError(f"{pad.cell} {rel}->{out} {kind}: {out} has no three_state")
    if arc["timing_sense"] != ("positive_unate" if enable else "negative_unate"):
        raise CharError(f"{pad.cell} {rel}->{out} {kind}: timing_sense {arc['timing_sense']} "
                        "is not the one built (enable positive_unate, disable negative_unate)")
    data = pad.pins[out]["follows"]
    others = {p: 0 for p in pad.inputs() if p not in (rel, data)}
    on_level = [lv for lv in (1, 0)
                if not duty.liberty_bool(pad.pins[out]["three_state"],
                                         {**others, rel: lv, data: 0})]
    if len(on_level) != 1:
        raise CharError(f"{pad.cell} {rel}->{out}: {rel} does not enable the driver at one level")
    v_in = kit.supplies[pad.pins[rel]["domain"]]
    v_out = kit.supplies[pad.pins[out]["domain"]]
    v_data = kit.supplies[pad.pins[data]["domain"]]
    on_v, off_v = v_in * on_level[0], v_in * (1 - on_level[0])
    g = 1.0 / PULL_OHM
    loop, plan = [], []
    k = 0
    for j, alters in enumerate(vectors):
        loop += alters
        for pt in points:
            ramp = measure.ramp_time(pt.slew, th)
            td = ENABLE_TD_NS if enable else DISABLE_TD_NS
            tstop = td + ramp + arc["settle_base_ns"] + arc["settle_ns_per_pf"] * pt.load
            for level in (1, 0):
                other = 1 - level
                wave = f"p{k}{'h' if level else 'l'}.txt"
                plan.append((j, pt, td, ramp, level, wave))
                loop.append(spice.render(
                    "three_state_point.sp",
                    en_v1=f"{off_v if enable else on_v:g}", en_v2=f"{on_v if enable else off_v:g}",
                    td=f"{td:g}n", ramp=f"{ramp:.6g}n", width=f"{2 * tstop:.6g}n",
                    period=f"{4 * tstop:.6g}n", data=f"{v_data * level:g}",
                    pull_rail=f"{v_out * other:g}", g_v1=f"{g:g}", g_v2=f"{0 if enable else g:g}",
                    release=f"{RELEASE_AT_NS:g}n", release_ramp=f"{RELEASE_RAMP_NS:g}n",
                    hold=f"{2 * tstop:.6g}n", load=f"{pt.load:.6g}p",
                    tstep=f"{tstop / steps:.4g}n", tstop=f"{tstop:.6g}n",
                    tmax=f"{tstop / steps:.4g}n", wave=wave, related_pin=rel, pin=out).rstrip())
            loop.append(progress.point_written_line(k))      # after both edges of the point
            k += 1
    deck = spice.render("three_state.sp", cell=pad.cell, related_pin=rel, pin=out,
                        timing_type=kind, data_pin=data, corner=corner.name,
                        pull_ohm=f"{PULL_OHM:g}", share_pct=f"{RELEASE_SHARE * 100:g}",
                        voltage_pct=f"{VOLTAGE_SHARE * 100:g}",
                        dut_ports=" ".join(f"{p}_dut" if p == out else p for p in prep.ports),
                        model_lines=spice.model_lines(kit), netlist=str(netlist_file),
                        temp_c=f"{corner.temp_k - 273.15:.4f}", options=kit.spice_options,
                        supply_lines=supply_and_static(kit, prep),
                        static_lines=held_lines(kit, pad, others), vin=f"{v_in:g}",
                        ports=" ".join(prep.ports), loop="\n".join(loop))

    def measured(folder: Path) -> list:
        values: dict = {}
        ns = 1e-9
        for j, pt, td, ramp, level, wave in plan:
            what = (f"{pad.cell} {rel}->{out} {kind} {corner.name} slew {pt.slew:g} ns load "
                    f"{pt.load:g} pF {data}={level}"
                    + (f" shift vector {j}" if len(vectors) > 1 else ""))
            t, vi, vo, i_in = measure.read_wrdata(folder / wave, 4)
            got = values.setdefault((j, pt.slew, pt.load), {})
            if enable:
                measure.settled(t, vo, td * ns, v_out * (1 - level), v_out,
                                what + " (start at the other rail)")
                e = measure.edge(t, vi, vo, v_in, v_out, on_v > off_v, bool(level), td * ns, th,
                                 what)
                measure.settled(t, vo, t[-1], v_out * level, v_out, what + " (end)")
                side = "rise" if level else "fall"
            else:
                side = "fall" if level else "rise"
                v_edge = disable_edge(t, vi, vo, v_in, v_out, on_v < off_v, level, td * ns, th,
                                      what)
                got[f"voltage_cell_{side}"] = v_edge / ns
                # ngspice's i(vsense) flows into the pad pin: the current out of it is -i
                e = measure.release(t, vi, vo, -i_in, c_pad_pf * 1e-12, pt.load * 1e-12, v_in,
                                    on_v < off_v, level, DRIVER_MIN_SHARE * v_out / PULL_OHM,
                                    td * ns, RELEASE_SHARE, th, what)
            got[f"cell_{side}"] = e.delay / ns
            got[f"{side}_transition"] = e.transition / ns
        return _encode(values)

    rows, cost = run_measured(kit, folder, deck, "three_state.sp", measured,
                              f"{pad.cell} {rel}->{out} {kind} {corner.name} in {folder}",
                              on_line, op_stepping)
    return _decode(rows), cost


def disable_edge(t, vi, vo, v_in: float, v_out: float, in_rising: bool, level: int,
                 after: float, th: measure.Thresholds, what: str) -> float:
    """A disable from the driven level `level` (0 or 1) under the pull to the other rail, by the
    pad's voltage (the report's second figure): the delay from the input threshold to the pad
    leaving its driven level (its value at `after`) by VOLTAGE_SHARE of the swing."""
    v0 = float(np.interp(after, t, vo))
    if abs(v0 - level * v_out) > DRIVEN_SHARE * v_out:
        raise measure.MeasureError(f"{what}: the pad is at {v0:.4g} V before the disable, not "
                                   f"within {DRIVEN_SHARE:.0%} of {level * v_out:g} V")
    rising = level == 0
    t_in = measure.crossing(t, vi, v_in * th.input_pct / 100, in_rising, after, what + " input")
    target = v0 + VOLTAGE_SHARE * v_out * (1 if rising else -1)
    t_out = measure.crossing(t, vo, target, rising, after, what + " output")
    return t_out - t_in


TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _mid(a: float, b: float) -> float:
    """Midpoint of an index interval, rounded to 6 significant digits as Liberty prints it."""
    return float(f"{(a + b) / 2:.6g}")


def pass_progress(pad: Pad, corner: Corner, arc: dict, pass_label: str, points: int,
                  cost: list[dict]) -> progress.PassProgress:
    """characterise's progress on standard error for one pass of an arc (duty_drift.progress),
    with the ngspice CPU seconds of the arc's passes before it (cost)."""
    return progress.PassProgress(f"{pad.cell} {corner.name} {arc_key(arc)}", pass_label,
                                 points, sum(c["user_s"] for c in cost))


def _pass_share(job) -> dict:
    """One worker's share of a pass: one ngspice session with its progress line."""
    kit, pad, arc, prep, netlist_file, corner, th, points, folder, c_pad_pf, label, cost = job
    shown = pass_progress(pad, corner, arc, label, len(points), cost)
    try:
        vals = sweep(kit, pad, arc, prep, netlist_file, corner, th, points, folder, c_pad_pf,
                     on_line=shown.line)
        shown.finish(vals["_cost"]["user_s"])
    finally:
        shown.close()
    return vals


def arc_slug(arc: dict) -> str:
    """An arc's name in file and folder names: OUT-PAD, c2p_en-pad-three_state_enable."""
    return arc_key(arc).replace("->", "-").replace(" ", "-")


def _misses(sim: float, est: float) -> bool:
    """A simulated value that linear interpolation misses by more than the refinement bound."""
    return abs(est - sim) > max(REFINE_PCT / 100 * abs(sim), REFINE_FLOOR_NS)


def edge_points(i1: list[float], i2: list[float], cells: set[tuple[int, int]]
                ) -> list[tuple[float, float]]:
    """The edge midpoints of the missed cells (slew interval i, load interval j): the slew
    midpoint on both load lines of the cell, and the load midpoint on both slew lines."""
    out = []
    for i, j in sorted(cells):
        sm, cm = _mid(i1[i], i1[i + 1]), _mid(i2[j], i2[j + 1])
        out += [(sm, i2[j]), (sm, i2[j + 1]), (i1[i], cm), (i1[i + 1], cm)]
    return list(dict.fromkeys(out))


def refine_axes(i1: list[float], i2: list[float], cells: set[tuple[int, int]], rule: str,
                value=None) -> tuple[set[int], set[int]]:
    """The slew intervals and load intervals to halve for the missed cells (slew interval i,
    load interval j). Rule "both": each missed cell halves both of its intervals. Rule "edges":
    value(slew, load) -> {table: value} at the cells' edge_points; a cell halves its slew
    interval where, on one of its two load lines, the slew midpoint misses the line's linear
    interpolation (_misses) in some table, and its load interval where, on one of its two slew
    lines, the load midpoint misses in some table; a cell that misses on no edge (the miss is
    the two axes' joint term) halves both."""
    if rule not in REFINE_RULES:
        raise CharError(f"refine rule {rule!r} is not one of {', '.join(REFINE_RULES)}")
    slews, loads = set(), set()
    for i, j in cells:
        if rule == "both":
            slews.add(i)
            loads.add(j)
            continue
        sm, cm = _mid(i1[i], i1[i + 1]), _mid(i2[j], i2[j + 1])
        by_slew = any(_misses(value(sm, c)[name], (value(i1[i], c)[name]
                                                   + value(i1[i + 1], c)[name]) / 2)
                      for c in (i2[j], i2[j + 1]) for name in TABLES)
        by_load = any(_misses(value(sl, cm)[name], (value(sl, i2[j])[name]
                                                    + value(sl, i2[j + 1])[name]) / 2)
                      for sl in (i1[i], i1[i + 1]) for name in TABLES)
        if by_slew:
            slews.add(i)
        if by_load:
            loads.add(j)
        if not (by_slew or by_load):
            slews.add(i)
            loads.add(j)
    return slews, loads


def characterise_arc(kit, pad, arc, prep, netlist_file, corner, th, index_1, index_2,
                     c_pad_pf=None, workers: int = 1, part: str | None = None,
                     refine_rule: str = "both"):
    """Grid plus refinement: simulate the grid and the midpoints of every cell; where bilinear
    interpolation misses a midpoint by more than REFINE_PCT and REFINE_FLOOR_NS, add that
    midpoint to both axes (refine_rule "both"), or, rule "edges", simulate the missed cells' edge
    midpoints and add the midpoint of the axis that misses there (refine_axes); simulate the new
    points, for REFINE_PASSES passes at most.
    Returns the arc dict and its figures (the worst midpoint of the final grid among them, and
    a disable arc's second figures as tables on the final grid, `second_figures`). c_pad_pf:
    the pad pin's own capacitance, for a disable arc. workers: the count of ngspice sessions
    that share each pass's points side by side (one_pass); part: the part's own run folders."""
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise CharError(f"workers {workers!r} is not a count of at least 1")
    i1, i2 = list(index_1), list(index_2)
    known: dict[tuple[float, float], dict[str, float]] = {}
    cost = []
    refine_log = []

    def one_pass(label: str, points: list[Point]) -> dict:
        """The pass's points in `workers` ngspice sessions (share k: every workers-th point
        from the k-th), each in its own run folder with its progress; under make, the shares
        beyond the first run side by side as make's job slots allow (jobslots.run_each)."""
        shares = [points[k::workers] for k in range(workers)]
        shares = [share for share in shares if share]
        jobs = [(kit, pad, arc, prep, netlist_file, corner, th, share,
                 run_folder(kit.name, pad.cell, corner.name,
                            f"{arc_slug(arc)}-{label}" + (f"-w{k}" if len(shares) > 1 else ""),
                            part=part),
                 c_pad_pf, label + (f" w{k}" if len(shares) > 1 else ""), cost)
                for k, share in enumerate(shares)]
        done = jobslots.run_each(_pass_share, jobs, len(jobs))
        vals = {}
        for got in done:
            cost.append(got.pop("_cost"))
            vals.update(got)
        return vals

    for pass_no in range(REFINE_PASSES + 1):
        need = [Point(s, c) for s in i1 for c in i2 if (s, c) not in known]
        mids = [Point(_mid(s0, s1), _mid(c0, c1)) for s0, s1 in zip(i1[:-1], i1[1:])
                for c0, c1 in zip(i2[:-1], i2[1:]) if (_mid(s0, s1), _mid(c0, c1)) not in known]
        todo = need + mids
        if todo:
            known.update(one_pass(str(pass_no), todo))
        worst = {"ratio": 0.0}
        grids = {name: np.array([[known[(s, c)][name] for c in i2] for s in i1])
                 for name in TABLES}
        missed = set()
        for i, (s0, s1) in enumerate(zip(i1[:-1], i1[1:])):
            for j, (c0, c1) in enumerate(zip(i2[:-1], i2[1:])):
                sm, cm = _mid(s0, s1), _mid(c0, c1)
                for name in TABLES:
                    est = tables.lookup(i1, i2, grids[name], sm, cm)
                    sim = known[(sm, cm)][name]
                    miss = abs(est - sim)
                    # in units of signoff's bound between points: 5% or 2 ps, the larger
                    ratio = miss / max(ARC_PCT / 100 * abs(sim), ARC_NS)
                    if ratio > worst["ratio"]:
                        worst = {"ratio": round(ratio, 4), "table": name, "slew": sm,
                                 "load": cm, "sim": round(sim, 6), "bilinear": round(est, 6)}
                    if _misses(sim, est):
                        missed.add((i, j))
        refine_log.append({"pass": pass_no, "grid": [len(i1), len(i2)],
                           "worst_midpoint": worst})
        if not missed or pass_no == REFINE_PASSES:
            break
        if refine_rule == "edges":
            probes = [Point(sl, c) for sl, c in edge_points(i1, i2, missed)
                      if (sl, c) not in known]
            if probes:
                known.update(one_pass(f"{pass_no}-edges", probes))
        slews, loads = refine_axes(i1, i2, missed, refine_rule,
                                   lambda sl, c: known[(sl, c)])
        add1 = {_mid(i1[i], i1[i + 1]) for i in slews}
        add2 = {_mid(i2[j], i2[j + 1]) for j in loads}
        i1 = sorted(set(i1) | add1)
        i2 = sorted(set(i2) | add2)
    # every point of the final grid must be simulated
    missing = [Point(s, c) for s in i1 for c in i2 if (s, c) not in known]
    if missing:
        known.update(one_pass("fill", missing))
    tabs = {name: [[round(known[(s, c)][name], 6) for c in i2] for s in i1] for name in TABLES}
    arc_out = {"related_pin": arc["related_pin"], "pin": arc["pin"],
               "timing_sense": arc["timing_sense"], "timing_type": arc["timing_type"],
               "index_1": i1, "index_2": i2, "tables": tabs}
    second = sorted({k for v in known.values() for k in v} - set(TABLES))
    fig = {"refinement": refine_log, "cost": cost}
    if second:
        fig["second_figures"] = {"index_1": i1, "index_2": i2,
                                 "tables": {name: [[round(known[(s, c)][name], 6) for c in i2]
                                                   for s in i1] for name in second}}
    return arc_out, fig


def cap_side_state(pad: Pad, pin: str) -> dict[str, int]:
    """While a pin's capacitance is taken: every other input at its inactive level (0 for an
    active-high pin, 1 for an active-low one, such as sky130's OE_N) and every other three-state
    pin held at 0 by the board, which is legal whether its driver is then on or off (it follows
    its data pin at 0). A three-state pin is measured with its driver off (architecture
    section 2): its three_state must be true with the inputs at their inactive levels."""
    inputs = {p: int(pad.pins[p]["active"] == "low") for p in pad.inputs() if p != pin}
    if pin in pad.three_state() and not duty.liberty_bool(pad.pins[pin]["three_state"], inputs):
        raise CharError(f"{pad.cell} pin {pin}: its driver is not off with the inputs at their "
                        "inactive levels")
    return inputs | {p: 0 for p in pad.three_state() if p != pin}


def pin_capacitance(kit, pad, pin, prep, netlist_file, corner, th, slew_ns, part=None):
    """Charge over swing on an input pin, or a three-state pin with its driver off, driven by an
    ideal ramp; rise and fall apart (pF)."""
    v = kit.supplies[pad.pins[pin]["domain"]]
    ramp = measure.ramp_time(slew_ns, th)
    td, width = 0.5, 10.0
    period = 2 * (ramp + width)
    tstop = td + period
    folder = run_folder(kit.name, pad.cell, corner.name, f"pin_cap-{pin}", part=part)
    deck = spice.render("pin_cap.sp", cell=pad.cell, pin=pin, corner=corner.name,
                        model_lines=spice.model_lines(kit), netlist=str(netlist_file),
                        temp_c=f"{corner.temp_k - 273.15:.4f}", options=kit.spice_options,
                        supply_lines=supply_and_static(kit, prep),
                        static_lines=held_lines(kit, pad, cap_side_state(pad, pin)),
                        vpin=f"{v:g}", td=f"{td:g}n", ramp=f"{ramp:.6g}n",
                        width=f"{width:g}n", period=f"{period * 2:g}n",
                        tstep=f"{tstop / 4000:.4g}n", tstop=f"{tstop:.6g}n",
                        tmax=f"{tstop / 4000:.4g}n", wave="cap.txt",
                        ports=" ".join(prep.ports))

    def measured(folder: Path) -> list[float]:
        t, vp, i = measure.read_wrdata(folder / "cap.txt", 3)
        ns = 1e-9
        # ngspice's i(vpin) flows into the source's + terminal: the pin draws -i
        q_rise = -measure.charge_conserved(t, i, td * ns, (td + ramp + width) * ns)
        q_fall = measure.charge_conserved(t, i, (td + ramp + width) * ns, float(t[-1]))
        return [q_rise / v / 1e-12, q_fall / v / 1e-12]

    (c_rise, c_fall), _ = run_measured(kit, folder, deck, "pin_cap.sp", measured,
                                       f"{pad.cell} pin {pin} {corner.name} capacitance")
    for name, c in (("rise", c_rise), ("fall", c_fall)):
        if not c > 0:
            raise CharError(f"{pad.cell} pin {pin} {corner.name}: {name} capacitance {c:g} pF")
    return {"rise_capacitance_pf": round(c_rise, 6), "fall_capacitance_pf": round(c_fall, 6)}


def pad_capacitance_pf(cap: dict) -> float:
    """The pad pin's own capacitance that a disable's release subtracts: the mean of the rise
    and fall capacitance of pin_capacitance."""
    return (cap["rise_capacitance_pf"] + cap["fall_capacitance_pf"]) / 2


def run_id(*parts: str) -> str:
    """A run's name: UTC minute and a short hash of what was run."""
    stamp = time.strftime("%Y%m%dT%H%MZ", time.gmtime())
    tag = hashlib.sha256("/".join((stamp,) + parts).encode()).hexdigest()[:6]
    return f"r{stamp}-{tag}"


def pad_arcs(pad: Pad, slugs: list[str] | None) -> list[dict]:
    """The pad's arcs named by arc_slug (all of them for None), in the pad file's order."""
    if slugs is None:
        return list(pad.arcs)
    known = {arc_slug(a): a for a in pad.arcs}
    unknown = [x for x in slugs if x not in known]
    if unknown or not slugs:
        raise CharError(f"{pad.cell}: arc {unknown or slugs!r} is not one of "
                        f"{', '.join(known)}")
    return [a for a in pad.arcs if arc_slug(a) in slugs]


def part_pins(pad: Pad, arcs: list[dict]) -> set[str]:
    """The pins that a part's fragment writes: the arcs' pins, and every pin of the pad that a
    written function, three_state or when names, until no more are added (sky130's PAD -> IN
    part holds OE_N and OUT, which PAD's three_state and function name). So a part declares
    each pin it names and reads as a cell of its own. The mode's static control pins are no
    pins of the pad: a when that names them is the listed miss of the gpiov2's when."""
    pins = {a[end] for a in arcs for end in ("related_pin", "pin")}
    whens = [a["when"] for a in arcs if a.get("when")]
    while True:
        texts = whens + [pad.pins[pin][key] for pin in pins
                         for key in ("function", "three_state") if key in pad.pins[pin]]
        named = {n for text in texts for n in liberty.pin_names(text)} & set(pad.pins)
        if named <= pins:
            return pins
        pins |= named


def characterise(kit: Kit, pad: Pad, age: AgePoint, corner: Corner, kit_header,
                 rid: str, arcs: list[str] | None = None, workers: int = 1
                 ) -> tuple[dict, dict]:
    """The pad at the corner: its pins' capacitances, then its arcs. arcs: the arc_slug names
    of a part of the pad's arcs (one make target an arc, design review R9); then only the pins
    of those arcs are measured and written, and the result says `part`. workers: ngspice
    sessions side by side within each pass of an arc (characterise_arc)."""
    th = thresholds(kit_header)
    chosen = pad_arcs(pad, arcs)
    part = None if arcs is None else "+".join(arc_slug(a) for a in chosen)
    netlist_file, prep, shifted = write_netlist(kit, pad, age, corner, part=part)
    on_arcs = part_pins(pad, chosen)
    pins = pin_entries(kit, pad, kit_header, prep, netlist_file, corner, th, part,
                       None if arcs is None else on_arcs)
    arcs_out, figures = [], {}
    for arc in chosen:
        i1, i2 = arc_grid(kit_header, pad.cell, arc["related_pin"], arc["pin"],
                          arc["timing_type"], arc.get("when"))
        c_pad = None
        if arc["timing_type"] == "three_state_disable":
            c_pad = pad_capacitance_pf(pins[arc["pin"]])
        arc_out, fig = characterise_arc(kit, pad, arc, prep, netlist_file, corner, th, i1, i2,
                                        c_pad, workers, part, kit.refine_rule)
        if arc.get("when"):
            arc_out["when"] = arc["when"]
        arcs_out.append(arc_out)
        figures[arc_key(arc)] = fig
    char = char_record(kit, pad, age, corner, rid, pins, arcs_out)
    if pad.static:      # the mode's static control pins: a written function may drop them
        char["static"] = {pin: spec["level"] for pin, spec in pad.static.items()}
    if arcs is not None:
        char["part"] = [arc_slug(a) for a in chosen]
        char["generator"] += "".join(f" --arc {x}" for x in char["part"])
    devices = {p.path: p for p in prep.pmos}
    figures["duty"] = [asdict(d) | {"w_um": devices[d.path].w_um, "l_um": devices[d.path].l_um,
                                    "m": devices[d.path].m, "gate": devices[d.path].gate,
                                    "dvth_mv": round(shifted.shifts_v[d.path] * 1e3, 4)}
                       for d in shifted.duties]
    figures["netlist_sha256"] = hashlib.sha256(netlist_file.read_bytes()).hexdigest()[:16]
    return char, figures


def pin_entries(kit: Kit, pad: Pad, kit_header, prep: netlist.Prepared, netlist_file: Path,
                corner: Corner, th: measure.Thresholds, part: str | None = None,
                only: set[str] | None = None) -> dict[str, dict]:
    """The record's pins (of `only`, if given): direction, function and three_state from the
    pad file, and the capacitance of each input and three-state pin simulated on the netlist
    at the least slew of an arc at that pin (pin_capacitance)."""
    pins = {}
    for pin, spec in pad.pins.items():
        if only is not None and pin not in only:
            continue
        entry = {"direction": spec["direction"]}
        if spec["direction"] == "input" or pin in pad.three_state():
            i1, _ = arc_grid(kit_header, pad.cell, *_any_arc_at(pad, pin))
            entry |= pin_capacitance(kit, pad, pin, prep, netlist_file, corner, th, i1[0],
                                     part=part)
        if spec["direction"] != "input":
            entry["function"] = spec["function"]
        if "three_state" in spec:
            entry["three_state"] = spec["three_state"]
        pins[pin] = entry
    return pins


def char_record(kit: Kit, pad: Pad, age: AgePoint, corner: Corner, rid: str, pins: dict,
                arcs_out: list[dict], generator_tail: str = "") -> dict:
    """The characterisation record that liberty.write_cell_fragment takes: the pad's pins and
    arcs at the corner, with the run, the age point and the kit's supplies."""
    char = {
        "generator": f"duty-drift characterise --kit {kit.name} --corner {corner.name} "
                     f"--cell {pad.cell}{generator_tail}",
        "run_id": rid, "kit": kit.name, "cell": pad.cell,
        "corner": {"name": corner.name, "temp_c": round(corner.temp_k - 273.15, 4),
                   "process": kit.process, "lifetime_s": corner.lifetime_s,
                   "stress_temp_k": corner.temp_k},
        "age_point_hash": age.hash(corner, kit.raw), "age_point": age.describe(corner, kit.name),
        "supplies": dict(kit.supplies), "pins": pins, "arcs": arcs_out,
    }
    if kit.nominal_supply != "vdd":
        char["nominal_supply"] = kit.nominal_supply
    return char


def thresholds(kit_header) -> measure.Thresholds:
    """Delay and slew thresholds of the kit's pad Liberty (rise and fall must agree)."""
    t = kit_header.thresholds
    for a, b in (("input_threshold_pct_rise", "input_threshold_pct_fall"),
                 ("output_threshold_pct_rise", "output_threshold_pct_fall"),
                 ("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"),
                 ("slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")):
        if t[a] != t[b]:
            raise CharError(f"{kit_header.source}: {a} {t[a]} differs from {b} {t[b]}")
    return measure.Thresholds(t["input_threshold_pct_rise"], t["output_threshold_pct_rise"],
                              t["slew_lower_threshold_pct_rise"],
                              t["slew_upper_threshold_pct_rise"], t["slew_derate_from_library"])


def arc_key(arc: dict) -> str:
    """An arc's name in figures and reports: related->pin, and the timing_type where it is
    not combinational."""
    key = f"{arc['related_pin']}->{arc['pin']}"
    return key if arc["timing_type"] == "combinational" else f"{key} {arc['timing_type']}"


def arc_grid(kit_header, cell: str, related_pin: str, pin: str,
             timing_type: str = "combinational", when: str | None = None
             ) -> tuple[list, list]:
    """The kit's index_1 (ns) and index_2 (pF) of the arc's cell_rise table (of the timing
    group with that when, where the kit has several)."""
    if kit_header.time_unit_s != 1e-9 or kit_header.capacitance_unit_f != 1e-12:
        raise CharError(f"{kit_header.source}: units other than 1ns and 1pf are not built yet")
    table = kit_header.cell(cell).table(related_pin, pin, "cell_rise", timing_type, when)
    if table.template == "scalar":
        raise CharError(f"{kit_header.source}: cell {cell} arc {related_pin} -> {pin} "
                        f"{timing_type}: its cell_rise is a scalar, no grid")
    return [float(x) for x in table.index_1], [float(x) for x in table.index_2]


def _any_arc_at(pad: Pad, pin: str) -> tuple[str, str, str, str | None]:
    """The first arc that starts at the pin, else the first that ends there: the pin's ramp
    for its capacitance is that arc's least slew."""
    for end in ("related_pin", "pin"):
        for arc in pad.arcs:
            if arc[end] == pin:
                return arc["related_pin"], arc["pin"], arc["timing_type"], arc.get("when")
    raise CharError(f"{pad.cell}: pin {pin} is on no arc; its slew grid is unknown")


def save(char: dict, figures: dict) -> Path:
    """build/char/<kit>/<corner>/<cell>.json, or for a part (one arc's target)
    build/char/<kit>/<corner>/<cell>/<arc>.json."""
    folder = BUILD / "char" / char["kit"] / char["corner"]["name"]
    if char.get("part"):
        out = folder / char["cell"] / f"{'+'.join(char['part'])}.json"
    else:
        out = folder / f"{char['cell']}.json"
    atomic.write_text(out, json.dumps({"char": char, "figures": figures}, indent=1))
    return out

"""Surrogate of the aged tables (architecture section 9; design review R10, R12).

Groups: the PMOS that share duty cycle and domain (the eol duty run's ps and domain) and carry a
shift at end of life. A group's shift is a scale s of its devices' end-of-life shifts: every
device of group g carries s_g x its own eol shift, so that any lifetime of the age point's
temperature and probabilities is a point s = (t / t_eol)^(1/4) on the diagonal, and a sampled
vector is a point of the box [0, scale_max]^G.

Sampling plan (nested, fixed seeds, counts from the kit's [surrogate] table): a scrambled Sobol
draw of shift vectors over the groups, and vectors on the lifetimes' line (every group at one
scale); each vector is one ngspice session (characterise.sweep with its shift vector set by
alter) over its own block of a 2-D Sobol draw of (slew, load), which training maps to the nodes
of the fresh table's grid and the held-out draw (another seed, box vectors only) takes as they
fall between the grid's ends (log-spaced).

Fit per arc and table: d - d0 = sum_g x_g (alpha_g d0 + per_slew_g slew + per_load_g load +
offset_g) + g(S, f) - g(0, f), with x_g = s_g * norm_g, norm_g the mean of
dVth_eol / (V_domain - |Vth0|) over the group's devices, and d0 the fresh table at 400 K by
OpenSTA's bilinear lookup (tables.lookup). The linear part (TERMS) is the NBTI paper's share of
d0 (alpha) and three terms in nanoseconds: near a zero crossing of d0 (pad -> p2c cell_rise turns
negative with slew) the shift stays about 16 ps while d0 changes sign, and a share of d0 cannot
follow it. Its coefficients come from weighted least squares (NumPy), each row weighted by the
inverse square of its bound max(5% |d|, 2 ps); for a PMOS-driven table (PMOS_DRIVEN) the least
squares is held so that the linear change on the lifetimes' line (every group at one scale) is
at least 0 at every node of the fresh grid (SLSQP). Then a HistGradientBoostingRegressor g
(fixed random_state) fits the residual r = d - d0 - linear part; its features f are slew, load,
the size of the shift S = sum_g x_g and its mix x_g / S, and it is held non-decreasing in S
(monotonic_cst). The prediction adds g's rise from no shift, g(S, f) - g(0, f), which vanishes at
no shift and is at least 0 (design review R12). So on the lifetimes' line a PMOS-driven table
never falls below fresh and never falls from one age to a later one. Held non-decreasing in
every x_g instead, the regressor cannot follow a residual over S that rises with one group's
share and falls with another's: on sg13g2_IOPadIn's pad -> p2c cell_rise (two groups) a
leave-one-vector-out cross-validation of the training rows of run r20261220T1707Z-fec533 missed
the bound by up to 3.95 times with those features, 1.05 times with these.

Before the terms in nanoseconds and the residual's rise, the linear part was alpha alone and
the residual S h(f) with h non-decreasing in S; the regression draws review_draws and
zero_crossing (kits/ihp-sg13g2.toml) hold the points where that form missed.
"""
from __future__ import annotations

import hashlib
import json
import math
from collections.abc import Callable, Sequence
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy.optimize import minimize
from scipy.stats import qmc
from sklearn.ensemble import HistGradientBoostingRegressor
from threadpoolctl import threadpool_limits

from . import header, liberty, tables

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
SETS = ("train", "heldout")
PLAN_KEYS = ("shift_vectors", "lifetime_vectors", "points_per_vector", "heldout_vectors",
             "heldout_points", "scale_max", "seed", "heldout_seed")
# the held-out gate's bound, signoff's arc bound (signoff/sg13g2_pads.limits.toml)
GATE_PCT, GATE_NS = 5.0, 0.002
# the residual regressor's settings (fixed; random_state fixed)
RESIDUAL = dict(max_iter=100, learning_rate=0.1, max_leaf_nodes=15, min_samples_leaf=8,
                early_stopping=False, random_state=0)
SAMPLES_FORMAT = "duty-drift surrogate samples 1"
REGRESSION_FORMAT = "duty-drift surrogate regression 1"
# The regressor on one thread, in every process that imports this module: its fits run beside
# ngspice sessions, one thread each (on many threads a fit of 100 rows took 40 s here, 0.1 s on one)
threadpool_limits(1)


class SurrogateError(Exception):
    pass


# ---------------------------------------------------------------- plan


@dataclass(frozen=True)
class Plan:
    shift_vectors: int      # training shift vectors an arc (a power of 2: Sobol)
    lifetime_vectors: int   # training vectors on the lifetimes' line, every group at one scale
    points_per_vector: int  # (slew, load) points a training vector
    heldout_vectors: int    # held-out shift vectors an arc (a power of 2)
    heldout_points: int     # (slew, load) points a held-out vector
    scale_max: float        # each group's shift from 0 to scale_max x its eol shift
    seed: int               # training draws
    heldout_seed: int       # held-out draws


def _count(raw: dict, key: str, where: str, power_of_2: bool = False) -> int:
    n = raw[key]
    if isinstance(n, bool) or not isinstance(n, int) or n < 1:
        raise SurrogateError(f"{where}: {key} {n!r} is not a count of at least 1")
    if power_of_2 and n & (n - 1):
        raise SurrogateError(f"{where}: {key} {n} is not a power of 2 (a Sobol draw's size)")
    return n


def plan_of(raw: dict | None, where: str) -> Plan:
    """The sampling plan of a kit's [surrogate] table; every key is required (its regression
    draws, regression_of, are read apart)."""
    if raw is None:
        raise SurrogateError(f"{where}: no [surrogate] table (the sampling plan's counts)")
    unknown = sorted(set(raw) - set(PLAN_KEYS) - {"regression"})
    missing = sorted(set(PLAN_KEYS) - set(raw))
    if unknown or missing:
        raise SurrogateError(f"{where} [surrogate]: unknown keys {unknown}, missing {missing}")
    scale = raw["scale_max"]
    if isinstance(scale, bool) or not isinstance(scale, (int, float)) or not 1 < scale < 10:
        raise SurrogateError(f"{where} [surrogate]: scale_max {scale!r} is not above 1 (end of "
                             "life inside the box) and below 10")
    seeds = []
    for key in ("seed", "heldout_seed"):
        s = raw[key]
        if isinstance(s, bool) or not isinstance(s, int) or s < 0:
            raise SurrogateError(f"{where} [surrogate]: {key} {s!r} is not a seed (an integer)")
        seeds.append(s)
    if abs(seeds[0] - seeds[1]) < 3:
        raise SurrogateError(f"{where} [surrogate]: seed and heldout_seed must differ by 3 or "
                             "more (training draws with seed, seed + 1 and seed + 2)")
    return Plan(_count(raw, "shift_vectors", where, True),
                _count(raw, "lifetime_vectors", where, True),
                _count(raw, "points_per_vector", where),
                _count(raw, "heldout_vectors", where, True),
                _count(raw, "heldout_points", where), float(scale), seeds[0], seeds[1])


# ---------------------------------------------------------------- groups


@dataclass(frozen=True)
class Group:
    name: str
    domain: str
    ps: float
    devices: tuple[str, ...]
    eol_v: tuple[float, ...]   # each device's shift at end of life, volts
    norm: float                # mean of dVth_eol / (V_domain - |Vth0|)


def groups_of(duties: Sequence, shifts_v: dict[str, float], supplies: dict[str, float]
              ) -> list[Group]:
    """The PMOS groups: devices with a shift at end of life, keyed by (domain, ps rounded to
    1e-6); sorted by domain, then ps."""
    by_key: dict[tuple[str, float], list] = {}
    for d in duties:
        v = shifts_v.get(d.path)
        if v is None:
            raise SurrogateError(f"device {d.path} has a duty but no shift")
        if not (math.isfinite(v) and v >= 0):
            raise SurrogateError(f"device {d.path}: shift {v} V is not finite and at least 0")
        if v == 0:
            continue
        by_key.setdefault((d.domain, round(d.ps, 6)), []).append(d)
    groups = []
    for (domain, ps), devs in sorted(by_key.items()):
        if domain not in supplies:
            raise SurrogateError(f"group {domain} ps {ps}: no supply {domain}")
        vdd = supplies[domain]
        over = [vdd - abs(d.vth0_v) for d in devs]
        if min(over) <= 0:
            raise SurrogateError(f"group {domain} ps {ps}: a device's |Vth0| is not below "
                                 f"{vdd} V")
        norm = float(np.mean([shifts_v[d.path] / o for d, o in zip(devs, over)]))
        groups.append(Group(f"{domain}_ps{ps:.6f}", domain, ps,
                            tuple(d.path for d in devs),
                            tuple(float(shifts_v[d.path]) for d in devs), norm))
    if not groups:
        raise SurrogateError("no PMOS carries a shift at end of life: no group to sample")
    return groups


def group_scales(groups: Sequence[Group], shifts_v: dict[str, float], what: str,
                 rel: float = 1e-6) -> list[float]:
    """Each group's scale at an age point whose shifts are shifts_v: the one ratio of every
    device's shift to its eol shift (an error where a group's devices disagree, or a device
    outside every group carries a shift)."""
    grouped = {p for g in groups for p in g.devices}
    stray = sorted(p for p, v in shifts_v.items() if v != 0 and p not in grouped)
    if stray:
        raise SurrogateError(f"{what}: devices with a shift in no group: {stray[:4]}")
    scales = []
    for g in groups:
        ratios = []
        for p, v_eol in zip(g.devices, g.eol_v):
            if p not in shifts_v:
                raise SurrogateError(f"{what}: no shift for {p} of group {g.name}")
            ratios.append(shifts_v[p] / v_eol)
        if max(ratios) - min(ratios) > rel * max(1.0, max(abs(r) for r in ratios)):
            raise SurrogateError(f"{what}: group {g.name} scales its devices unequally "
                                 f"({min(ratios):.9g} to {max(ratios):.9g}): not one group")
        scales.append(float(np.mean(ratios)))
    return scales


def vector_shifts(groups: Sequence[Group], scales: Sequence[float]) -> dict[str, float]:
    """The shift of each grouped device for a vector of group scales."""
    if len(scales) != len(groups):
        raise SurrogateError(f"{len(scales)} scales for {len(groups)} groups")
    return {p: s * v for g, s in zip(groups, scales) for p, v in zip(g.devices, g.eol_v)}


# ---------------------------------------------------------------- draws


def _sobol(d: int, n: int, seed: int) -> np.ndarray:
    return qmc.Sobol(d=d, scramble=True, seed=seed).random(n)


def _dedupe(points: list[tuple[float, float]]) -> list[tuple[float, float]]:
    seen, out = set(), []
    for p in points:
        if p not in seen:
            seen.add(p)
            out.append(p)
    return out


def draw_train(plan: Plan, n_groups: int, index_1: Sequence[float], index_2: Sequence[float]
               ) -> list[tuple[list[float], list[tuple[float, float]]]]:
    """Training: shift_vectors scale vectors (Sobol over the groups, seed), each with its block
    of points_per_vector 2-D Sobol points (seed + 1) mapped to nodes of the grid (a node drawn
    twice in one block is run once)."""
    u = _sobol(n_groups, plan.shift_vectors, plan.seed)
    blocks = _node_blocks(plan.shift_vectors, plan.points_per_vector, plan.seed + 1,
                          index_1, index_2)
    return [([float(x) for x in plan.scale_max * u[j]], nodes) for j, nodes in enumerate(blocks)]


def _node_blocks(count: int, per: int, seed: int, index_1: Sequence[float],
                 index_2: Sequence[float]) -> list[list[tuple[float, float]]]:
    """count blocks of per 2-D Sobol points (seed), each point mapped to a node of the grid."""
    pts = _sobol(2, count * per, seed)
    n1, n2 = len(index_1), len(index_2)
    return [_dedupe([(float(index_1[min(int(a * n1), n1 - 1)]),
                      float(index_2[min(int(b * n2), n2 - 1)]))
                     for a, b in pts[j * per:(j + 1) * per]]) for j in range(count)]


def draw_lifetimes(plan: Plan, n_groups: int, index_1: Sequence[float],
                   index_2: Sequence[float]) -> list[tuple[list[float], list[tuple[float, float]]]]:
    """Training on the lifetimes' line: the age point's lifetimes put every group at one scale,
    (t / t_eol)^(1/4); lifetime_vectors vectors at scale_max (k - 1/2) / lifetime_vectors,
    k = 1.., each with its block of points_per_vector 2-D Sobol points (seed + 2) on the grid's
    nodes."""
    blocks = _node_blocks(plan.lifetime_vectors, plan.points_per_vector, plan.seed + 2,
                          index_1, index_2)
    return [([plan.scale_max * (k + 0.5) / plan.lifetime_vectors] * n_groups, nodes)
            for k, nodes in enumerate(blocks)]


def _log_between(lo: float, hi: float, u: float) -> float:
    if not 0 < lo < hi:
        raise SurrogateError(f"axis ends {lo}, {hi} are not positive and increasing")
    return float(math.exp(math.log(lo) + u * (math.log(hi) - math.log(lo))))


def draw_heldout(plan: Plan, n_groups: int, index_1: Sequence[float],
                 index_2: Sequence[float]) -> list[tuple[list[float], list[tuple[float, float]]]]:
    """Held-out: heldout_vectors scale vectors (Sobol, heldout_seed), each with its block of
    heldout_points 2-D Sobol points (heldout_seed + 1) placed between the grid's ends, log-spaced
    along each axis (rounded to 6 significant digits)."""
    u = _sobol(n_groups, plan.heldout_vectors, plan.heldout_seed)
    pts = _sobol(2, plan.heldout_vectors * plan.heldout_points, plan.heldout_seed + 1)
    out = []
    for j in range(plan.heldout_vectors):
        block = pts[j * plan.heldout_points:(j + 1) * plan.heldout_points]
        chosen = [(float(f"{_log_between(index_1[0], index_1[-1], a):.6g}"),
                   float(f"{_log_between(index_2[0], index_2[-1], b):.6g}")) for a, b in block]
        out.append(([float(x) for x in plan.scale_max * u[j]], _dedupe(chosen)))
    return out


# ---------------------------------------------------------------- regression draws


@dataclass(frozen=True)
class LeftOut:
    cell: str
    arc: str
    seed: int
    vector: int
    reason: str


@dataclass(frozen=True)
class RegressionDraw:
    """Points that CI judges with the held-out gate's bound but that are no part of the gate:
    draws whose points shaped the fit or were judged before it was chosen. Either seeds, each a
    draw as the held-out draw's (draw_heldout with that seed) on every sampled arc, or one shift
    vector over a grid of slews and loads on one arc of one cell."""
    name: str
    reason: str
    seeds: tuple[int, ...] = ()
    left_out: tuple[LeftOut, ...] = ()
    cell: str = ""
    arc: str = ""
    scales: tuple[float, ...] = ()
    slews: tuple[float, ...] = ()
    loads: tuple[float, ...] = ()

    def sets(self) -> list[str]:
        """The row sets of the draw in a regression file: name/seed, or name."""
        return [f"{self.name}/{s}" for s in self.seeds] if self.seeds else [self.name]


SEED_KEYS = {"name", "reason", "seeds", "left_out"}
GRID_KEYS = {"name", "reason", "cell", "arc", "scales", "slews", "loads"}
LEFT_OUT_KEYS = {"cell", "arc", "seed", "vector", "reason"}


def _numbers(raw: dict, key: str, where: str, least: float, above: bool) -> tuple[float, ...]:
    v = raw[key]
    ok = isinstance(v, list) and v and all(
        not isinstance(n, bool) and isinstance(n, (int, float)) and math.isfinite(n)
        and (n > least if above else n >= least) for n in v)
    if not ok:
        raise SurrogateError(f"{where}: {key} {v!r} is not a list of numbers "
                             f"{'above' if above else 'at least'} {least:g}")
    return tuple(float(n) for n in v)


def regression_of(raw: dict | None, plan: Plan, where: str) -> list[RegressionDraw]:
    """The regression draws of a kit's [surrogate] table (its `regression` list). A seed that a
    training draw or the gate's draw uses (seed to seed + 2, heldout_seed and heldout_seed + 1)
    is refused: those points are fitted or belong to the gate."""
    draws = []
    taken = {plan.seed, plan.seed + 1, plan.seed + 2, plan.heldout_seed, plan.heldout_seed + 1}
    for k, item in enumerate((raw or {}).get("regression", [])):
        at = f"{where} [surrogate] regression {k}"
        if not isinstance(item, dict):
            raise SurrogateError(f"{at}: not a table")
        kind = SEED_KEYS if "seeds" in item else GRID_KEYS
        need = kind - {"left_out"}
        if set(item) - kind or need - set(item):
            raise SurrogateError(f"{at}: unknown keys {sorted(set(item) - kind)}, missing "
                                 f"{sorted(need - set(item))}")
        for key in ("name", "reason"):
            if not isinstance(item[key], str) or not item[key].strip():
                raise SurrogateError(f"{at}: {key} {item[key]!r} is not a text")
        if "/" in item["name"] or any(d.name == item["name"] for d in draws):
            raise SurrogateError(f"{at}: name {item['name']!r} holds '/' or is taken")
        if kind is GRID_KEYS:
            for key in ("cell", "arc"):
                if not isinstance(item[key], str) or not item[key]:
                    raise SurrogateError(f"{at}: {key} {item[key]!r} is not a name")
            draws.append(RegressionDraw(
                item["name"], item["reason"], cell=item["cell"], arc=item["arc"],
                scales=_numbers(item, "scales", at, 0.0, False),
                slews=_numbers(item, "slews", at, 0.0, True),
                loads=_numbers(item, "loads", at, 0.0, True)))
            continue
        seeds = item["seeds"]
        if (not isinstance(seeds, list) or not seeds
                or any(isinstance(s, bool) or not isinstance(s, int) or s < 0 for s in seeds)
                or len(set(seeds)) != len(seeds)):
            raise SurrogateError(f"{at}: seeds {seeds!r} is not a list of distinct seeds")
        clash = sorted(taken & {t for s in seeds for t in (s, s + 1)})
        if clash:
            raise SurrogateError(f"{at}: seeds {clash} are the training or gate draws' seeds")
        left = []
        for m, lo in enumerate(item.get("left_out", [])):
            lw = f"{at} left_out {m}"
            if not isinstance(lo, dict) or set(lo) != LEFT_OUT_KEYS:
                raise SurrogateError(f"{lw}: not a table of {sorted(LEFT_OUT_KEYS)}")
            if lo["seed"] not in seeds:
                raise SurrogateError(f"{lw}: seed {lo['seed']!r} is not one of the draw's")
            for key, kind_ in (("cell", str), ("arc", str), ("reason", str), ("vector", int)):
                if not isinstance(lo[key], kind_) or isinstance(lo[key], bool):
                    raise SurrogateError(f"{lw}: {key} {lo[key]!r} is not a {kind_.__name__}")
            left.append(LeftOut(lo["cell"], lo["arc"], lo["seed"], lo["vector"], lo["reason"]))
        draws.append(RegressionDraw(item["name"], item["reason"], seeds=tuple(seeds),
                                    left_out=tuple(left)))
    return draws


def regression_vectors(draw: RegressionDraw, plan: Plan, cell: str, arc: str, n_groups: int,
                       index_1: Sequence[float], index_2: Sequence[float]
                       ) -> list[tuple[str, int, list[float], list[tuple[float, float]]]]:
    """(set, vector, scales, points) of a regression draw on one arc of one cell, less its
    left-out vectors; none where a grid draw names another cell or arc."""
    if not draw.seeds:
        if (draw.cell, draw.arc) != (cell, arc):
            return []
        if len(draw.scales) != n_groups:
            raise SurrogateError(f"regression {draw.name}: {len(draw.scales)} scales for "
                                 f"{n_groups} groups of {cell}")
        return [(draw.name, 0, list(draw.scales),
                 [(s, c) for s in draw.slews for c in draw.loads])]
    gone = {(lo.seed, lo.vector) for lo in draw.left_out if (lo.cell, lo.arc) == (cell, arc)}
    out = []
    for seed, which in zip(draw.seeds, draw.sets()):
        vectors = draw_heldout(replace(plan, heldout_seed=seed), n_groups, index_1, index_2)
        out += [(which, j, scales, points) for j, (scales, points) in enumerate(vectors)
                if (seed, j) not in gone]
    return out


# ---------------------------------------------------------------- sample files


@dataclass
class Row:
    set: str
    arc: str
    vector: int
    scales: tuple[float, ...]
    slew: float
    load: float
    values: dict[str, float]


@dataclass
class Samples:
    source: str
    kit: str
    cell: str
    run_id: str
    fresh_run_id: str
    groups: list[Group]
    arcs: dict[str, dict]         # slug -> related_pin, pin, timing_type, timing_sense
    rows: list[Row] = field(default_factory=list)
    ngspice: dict = field(default_factory=dict)   # the sessions' cost (samples_text)

    def of(self, arc: str, which: str) -> list[Row]:
        return [r for r in self.rows if r.arc == arc and r.set == which]


def samples_text(s: Samples, generator: str, ngspice: dict | None = None,
                 regression: bool = False) -> str:
    """The sample file (regression: a regression file, rows of the regression draws' sets):
    JSON, one row a line. ngspice: the sessions' cost (user and wall seconds of the sessions,
    as the run cache stored them where a session came from it)."""
    head = {"format": REGRESSION_FORMAT if regression else SAMPLES_FORMAT,
            "generated": f"by duty-drift ({generator}); do not edit",
            "kit": s.kit, "cell": s.cell, "run_id": s.run_id, "fresh_run_id": s.fresh_run_id,
            "ngspice": ngspice or {},
            "groups": [{"name": g.name, "domain": g.domain, "ps": g.ps, "devices": list(g.devices),
                        "eol_v": list(g.eol_v), "norm": g.norm} for g in s.groups],
            "arcs": s.arcs}
    lines = ["{", *[f" {json.dumps(k)}: {json.dumps(v)}," for k, v in head.items()], ' "rows": [']
    rows = [json.dumps({"set": r.set, "arc": r.arc, "vector": r.vector, "scales": list(r.scales),
                        "slew": r.slew, "load": r.load, "values": r.values})
            for r in s.rows]
    lines += [f"  {x}," for x in rows[:-1]] + [f"  {rows[-1]}"] if rows else []
    lines += [" ]", "}"]
    return "\n".join(lines) + "\n"


def _need(d: dict, key: str, kind, where: str):
    if key not in d:
        raise SurrogateError(f"{where}: no {key!r}")
    v = d[key]
    if kind is float:
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise SurrogateError(f"{where}: {key} {v!r} is not a finite number")
        return float(v)
    if not isinstance(v, kind) or isinstance(v, bool):
        raise SurrogateError(f"{where}: {key} {v!r} is not a {kind.__name__}")
    return v


def _tables(doc: dict, key: str, where: str, label: str):
    """(where, item) of each item of the list doc[key], each a table."""
    for k, item in enumerate(_need(doc, key, list, where)):
        at = f"{where} {label} {k}"
        if not isinstance(item, dict):
            raise SurrogateError(f"{at}: not a table")
        yield at, item


def load_samples(path: Path | str, regression: bool = False) -> Samples:
    """Read and check a sample file: every field present and of its kind, rows of known arcs
    and sets, one scale per group, the four tables in every row, both sets present for each
    arc. regression: a regression file, whose rows may be of any named set. Any fault is an
    error naming the file."""
    path = Path(path)
    where = str(path)
    if not path.is_file():
        raise SurrogateError(f"{where}: no sample file")
    try:
        doc = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        raise SurrogateError(f"{where}: not a sample file ({exc})") from exc
    form = REGRESSION_FORMAT if regression else SAMPLES_FORMAT
    if not isinstance(doc, dict) or doc.get("format") != form:
        raise SurrogateError(f"{where}: not a sample file of format {form!r}")
    groups = []
    for gw, g in _tables(doc, "groups", where, "group"):
        devices = _need(g, "devices", list, gw)
        eol = [float(_need({"v": v}, "v", float, gw)) for v in _need(g, "eol_v", list, gw)]
        if not devices or len(devices) != len(eol) or min(eol) <= 0:
            raise SurrogateError(f"{gw}: devices and positive eol_v must pair up")
        groups.append(Group(_need(g, "name", str, gw), _need(g, "domain", str, gw),
                            _need(g, "ps", float, gw), tuple(devices), tuple(eol),
                            _need(g, "norm", float, gw)))
    if not groups:
        raise SurrogateError(f"{where}: no groups")
    arcs = _need(doc, "arcs", dict, where)
    for slug, arc in arcs.items():
        if not isinstance(arc, dict):
            raise SurrogateError(f"{where}: arc {slug} is not a table")
        for key in ("related_pin", "pin", "timing_type", "timing_sense"):
            _need(arc, key, str, f"{where} arc {slug}")
    rows = []
    for rw, r in _tables(doc, "rows", where, "row"):
        which = _need(r, "set", str, rw)
        arc = _need(r, "arc", str, rw)
        if (not which if regression else which not in SETS) or arc not in arcs:
            raise SurrogateError(f"{rw}: set {which!r} or arc {arc!r} unknown")
        scales = [float(_need({"s": s}, "s", float, rw)) for s in _need(r, "scales", list, rw)]
        if len(scales) != len(groups) or min(scales) < 0:
            raise SurrogateError(f"{rw}: {len(scales)} scales for {len(groups)} groups, or a "
                                 "negative scale")
        values = _need(r, "values", dict, rw)
        vals = {t: _need(values, t, float, rw) for t in TABLES}
        slew, load = _need(r, "slew", float, rw), _need(r, "load", float, rw)
        if not (slew > 0 and load > 0):
            raise SurrogateError(f"{rw}: slew {slew} and load {load} must be positive")
        rows.append(Row(which, arc, _need(r, "vector", int, rw), tuple(scales), slew, load,
                        vals))
    for slug in arcs:
        for which in () if regression else SETS:
            if not any(r.arc == slug and r.set == which for r in rows):
                raise SurrogateError(f"{where}: arc {slug} has no {which} rows")
    if regression and not rows:
        raise SurrogateError(f"{where}: no rows")
    ngspice = doc.get("ngspice", {})
    if not isinstance(ngspice, dict):
        raise SurrogateError(f"{where}: ngspice {ngspice!r} is not a table")
    return Samples(where, _need(doc, "kit", str, where), _need(doc, "cell", str, where),
                   _need(doc, "run_id", str, where), _need(doc, "fresh_run_id", str, where),
                   groups, arcs, rows, ngspice)


def samples_sha256(path: Path | str) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16]


# ---------------------------------------------------------------- fit


@dataclass
class FreshTable:
    index_1: list[float]
    index_2: list[float]
    values: list[list[float]]

    def at(self, slew: float, load: float) -> float:
        """OpenSTA's bilinear lookup (tables.lookup)."""
        return tables.lookup(self.index_1, self.index_2, self.values, slew, load)


def bound_ns(sim: float, pct: float = GATE_PCT, floor_ns: float = GATE_NS) -> float:
    """The held-out bound of a point: pct of |sim| or floor_ns, whichever is larger."""
    return max(pct / 100 * abs(sim), floor_ns)


MIX_DIGITS = 9     # the mix is rounded: on the lifetimes' line it is one point, not ulps apart

# The linear part's terms: each group's x_g times the fresh value (the NBTI paper's alpha), the
# slew in ns, the load in pF, and 1 (ns). The last three move a table by picoseconds where the
# fresh value sits near zero: pad -> p2c cell_rise changes sign with slew while its shift stays
# about 16 ps (sg13g2_IOPadIn), which no share of the fresh value can follow.
TERMS = ("alpha", "per_slew", "per_load", "offset")
# Tables whose edge is pulled by a PMOS somewhere along the arc, per arc class (arc_class): the
# fit holds them at or above fresh on the lifetimes' line
PMOS_DRIVEN = {"core_to_pad": ("cell_rise", "rise_transition"),
               "three_state_enable": ("cell_rise", "rise_transition"),
               "pad_to_core": ("cell_rise", "rise_transition", "cell_fall")}


def linear_terms(d0: float, slew: float, load: float, x: np.ndarray) -> np.ndarray:
    """The linear part's terms of a point (TERMS order, each one entry a group)."""
    x = np.asarray(x, float)
    return np.concatenate([d0 * x, slew * x, load * x, x])


def residual_features(slew: float, load: float, x: np.ndarray, size: float | None = None
                      ) -> np.ndarray:
    """The residual regressor's features: slew, load, the size of the shift S = sum_g x_g and
    its mix x_g / S (S > 0), rounded to MIX_DIGITS decimals: unrounded, the mix of the vectors
    on the lifetimes' line differs by an ulp from scale to scale and the regressor split on it,
    so that a corner's tables moved with the last bit of its scales. size: S in the features
    in place of the shift's own (0 for the regressor's value at no shift)."""
    s = float(np.sum(x))
    if not s > 0:
        raise SurrogateError(f"residual features need a shift: S = {s}")
    mix = np.round(np.asarray(x, float) / s, MIX_DIGITS)
    return np.concatenate([[slew, load, s if size is None else size], mix])


@dataclass
class TableFit:
    norms: np.ndarray                  # norm_g
    coef: np.ndarray                   # the linear part's coefficients, TERMS x groups
    residual: HistGradientBoostingRegressor | None

    @property
    def alpha(self) -> np.ndarray:
        return self.coef[:len(self.norms)]

    def term(self, name: str) -> np.ndarray:
        k = TERMS.index(name)
        return self.coef[k * len(self.norms):(k + 1) * len(self.norms)]

    def linear(self, d0: float, slew: float, load: float, scales: Sequence[float]) -> float:
        x = np.asarray(scales, float) * self.norms
        return float(d0 + linear_terms(d0, slew, load, x) @ self.coef)

    def predict(self, d0: float, slew: float, load: float, scales: Sequence[float]) -> float:
        return self.predict_many([(d0, slew, load, scales)])[0]

    def predict_many(self, points: Sequence[tuple[float, float, float, Sequence[float]]]
                     ) -> list[float]:
        """predict at each (d0, slew, load, scales): the linear part plus the residual's rise
        from no shift, g(S) - g(0), the regressor called once for them all."""
        values = [self.linear(d0, slew, load, scales) for d0, slew, load, scales in points]
        xs = [np.asarray(scales, float) * self.norms for _, _, _, scales in points]
        shifted = [k for k, x in enumerate(xs) if float(x.sum()) > 0]
        if self.residual is not None and shifted:
            feats = []
            for k in shifted:
                _, slew, load, _ = points[k]
                feats += [residual_features(slew, load, xs[k]),
                          residual_features(slew, load, xs[k], size=0.0)]
            g = self.residual.predict(np.array(feats))
            for n, k in enumerate(shifted):
                values[k] += float(g[2 * n] - g[2 * n + 1])
        return [float(v) for v in values]


def _least_squares(a: np.ndarray, y: np.ndarray, floor: np.ndarray | None, label: str
                   ) -> np.ndarray:
    """Coefficients c minimising |a c - y|^2; with floor, subject to floor c >= 0 (SLSQP
    from the unconstrained solution, columns scaled to their largest entry)."""
    c, *_ = np.linalg.lstsq(a, y, rcond=None)
    if floor is None or float(np.min(floor @ c)) >= 0:
        return c
    scale = np.abs(a).max(axis=0)
    scale[scale == 0] = 1.0
    an, fn = a / scale, floor / scale
    done = minimize(lambda v: 0.5 * float(np.sum((an @ v - y) ** 2)), c * scale,
                    jac=lambda v: an.T @ (an @ v - y), method="SLSQP",
                    constraints=[{"type": "ineq", "fun": lambda v: fn @ v, "jac": lambda v: fn}],
                    options={"maxiter": 1000, "ftol": 1e-14})
    c = done.x / scale
    # SLSQP may stop a rounding error short of the floor
    if not done.success or float(np.min(floor @ c)) < -FLOOR_SLACK_NS:
        raise SurrogateError(f"{label}: the least squares held at or above fresh did not "
                             f"converge ({done.message}; least {float(np.min(floor @ c)):.3g})")
    return c


FLOOR_SLACK_NS = 1e-9    # a thousandth of the written digit


def fit_table(rows: Sequence[Row], name: str, fresh: FreshTable, norms: Sequence[float],
              residual: bool = True, label: str = "", pmos_driven: bool = False) -> TableFit:
    """Table `name` (one of TABLES): the linear part by weighted least squares on
    d - d0 = linear_terms . coef, each row weighted by the inverse square of its bound; for a
    PMOS-driven table subject to a change of at least 0 at every node of the fresh grid on the
    lifetimes' line (mix norm_g / sum norm). Then the residual regressor on r = d - d0 - linear,
    non-decreasing in S, whose rise from no shift is added (see the module's text). label names
    the arc in errors."""
    norms = np.asarray(norms, float)
    label = f"{label} {name}".strip()
    if name not in TABLES:
        raise SurrogateError(f"{label}: not one of {', '.join(TABLES)}")
    if not rows:
        raise SurrogateError(f"{label}: no training rows")
    x = np.array([np.asarray(r.scales) * norms for r in rows])
    d = np.array([r.values[name] for r in rows])
    d0 = np.array([fresh.at(r.slew, r.load) for r in rows])
    w = np.array([1.0 / bound_ns(v) ** 2 for v in d])
    a = np.array([linear_terms(b, r.slew, r.load, xr) for b, r, xr in zip(d0, rows, x)])
    sw = np.sqrt(w)
    floor = None
    if pmos_driven:
        line = norms / norms.sum()
        floor = np.array([linear_terms(fresh.values[i][j], s, c, line)
                          for i, s in enumerate(fresh.index_1)
                          for j, c in enumerate(fresh.index_2)])
    coef = _least_squares(a * sw[:, None], (d - d0) * sw, floor, label)
    fit = TableFit(norms, coef, None)
    if residual:
        if np.any(x.sum(axis=1) <= 0):
            raise SurrogateError(f"{label}: a training row with no shift (S = 0)")
        r = d - d0 - a @ coef
        feats = np.array([residual_features(q.slew, q.load, xq) for q, xq in zip(rows, x)])
        model = HistGradientBoostingRegressor(
            monotonic_cst=[0, 0, 1] + [0] * len(norms), **RESIDUAL)
        model.fit(feats, r, sample_weight=w)
        fit.residual = model
    return fit


def fresh_tables(header_cell, arcs: dict[str, dict]) -> dict[str, dict[str, FreshTable]]:
    """The fresh fragment's tables of each sampled arc (header.CellInfo of the fresh corner)."""
    out = {}
    for slug, arc in arcs.items():
        out[slug] = {}
        for name in TABLES:
            t = header_cell.table(arc["related_pin"], arc["pin"], name, arc["timing_type"])
            out[slug][name] = FreshTable([float(v) for v in t.index_1],
                                         [float(v) for v in t.index_2],
                                         [[float(v) for v in row] for row in t.values])
    return out


def fresh_for(samples: Samples, fragment: Path, shown: str | None = None
              ) -> tuple[object, dict[str, dict[str, FreshTable]]]:
    """The fresh fragment that the samples were drawn on: its cell (header.CellInfo) and the
    sampled arcs' tables. A missing fragment, or one of another run than the samples name, is
    an error. shown: the fragment's name in errors (default: the path)."""
    fragment = Path(fragment)
    shown = str(fragment) if shown is None else shown
    if not fragment.is_file():
        raise SurrogateError(f"{shown}: no fresh fragment of {samples.cell}")
    text = fragment.read_text()
    run = liberty.fragment_run_id(text)
    if run != samples.fresh_run_id:
        raise SurrogateError(f"{samples.source}: sampled on the grid of fresh run "
                             f"{samples.fresh_run_id}, {shown} is run {run}: sample again")
    cell = header.header_from_text(text, str(fragment), [samples.cell]).cell(samples.cell)
    return cell, fresh_tables(cell, samples.arcs)


def fit_cell(samples: Samples, fresh: dict[str, dict[str, FreshTable]], residual: bool = True
             ) -> dict[tuple[str, str], TableFit]:
    norms = [g.norm for g in samples.groups]
    fits = {}
    for slug in samples.arcs:
        if slug not in fresh:
            raise SurrogateError(f"{samples.source}: arc {slug} has no fresh table")
        train = samples.of(slug, "train")
        pmos = PMOS_DRIVEN.get(arc_class(samples.arcs[slug]), ())
        for name in TABLES:
            fits[(slug, name)] = fit_table(train, name, fresh[slug][name], norms, residual,
                                           f"{samples.cell} {slug}", name in pmos)
    return fits


def aged_tables(fits: dict[tuple[str, str], TableFit], fresh: dict[str, dict[str, FreshTable]],
                scales: Sequence[float]) -> dict[str, dict[str, list[list[float]]]]:
    """Each arc's four tables at a vector of group scales, on the fresh grid, rounded to 1e-6."""
    out: dict[str, dict[str, list[list[float]]]] = {}
    for (slug, name), fit in fits.items():
        t = fresh[slug][name]
        got = iter(fit.predict_many([(t.values[i][j], s, c, scales)
                                     for i, s in enumerate(t.index_1)
                                     for j, c in enumerate(t.index_2)]))
        out.setdefault(slug, {})[name] = [[round(next(got), 6) for _ in t.index_2]
                                          for _ in t.index_1]
    return out


# ---------------------------------------------------------------- held-out gate


@dataclass(frozen=True)
class PointError:
    cell: str
    arc: str
    table: str
    vector: int
    slew: float
    load: float
    sim: float
    pred: float
    linear: float
    limit_pct: float = GATE_PCT
    limit_ns: float = GATE_NS

    @property
    def error(self) -> float:
        return abs(self.pred - self.sim)

    @property
    def ratio(self) -> float:
        """The error in units of the point's bound (above 1: a miss)."""
        return self.error / bound_ns(self.sim, self.limit_pct, self.limit_ns)

    @property
    def pct(self) -> float:
        return 100 * self.error / abs(self.sim) if self.sim else math.inf

    def label(self) -> str:
        return (f"{self.cell} {self.arc} {self.table} vector {self.vector} slew {self.slew:g} ns "
                f"load {self.load:g} pF: ngspice {self.sim * 1e3:.3f} ps, fit "
                f"{self.pred * 1e3:.3f} ps ({self.error * 1e3:.3f} ps, {self.pct:.2f}%)")


def heldout_errors(samples: Samples, fresh: dict[str, dict[str, FreshTable]],
                   fits: dict[tuple[str, str], TableFit], pct: float = GATE_PCT,
                   floor_ns: float = GATE_NS, sets: Sequence[str] = ("heldout",)
                   ) -> list[PointError]:
    """The error of the fit at each row of the given sets (the gate's: heldout)."""
    out = []
    for slug in samples.arcs:
        rows = [r for r in samples.rows if r.arc == slug and r.set in sets]
        if rows and slug not in fresh:
            raise SurrogateError(f"{samples.source}: arc {slug} has no fresh table")
        for r in rows:
            for name in TABLES:
                fit = fits[(slug, name)]
                d0 = fresh[slug][name].at(r.slew, r.load)
                out.append(PointError(samples.cell, slug, name, r.vector, r.slew, r.load,
                                      r.values[name], fit.predict(d0, r.slew, r.load, r.scales),
                                      fit.linear(d0, r.slew, r.load, r.scales), pct, floor_ns))
    return out


def regression_errors(samples: Samples, regression: Samples,
                      fresh: dict[str, dict[str, FreshTable]],
                      fits: dict[tuple[str, str], TableFit]) -> dict[str, list[PointError]]:
    """The fit's errors at a regression file's rows, per row set, with the gate's bound. The
    file must hold the sample file's cell, groups and fresh run."""
    same = (regression.cell == samples.cell and regression.fresh_run_id == samples.fresh_run_id
            and [g.name for g in regression.groups] == [g.name for g in samples.groups])
    if not same:
        raise SurrogateError(f"{regression.source}: not of the cell, groups and fresh run of "
                             f"{samples.source}: sample it again")
    sets = sorted({r.set for r in regression.rows})
    return {which: heldout_errors(regression, fresh, fits, sets=(which,)) for which in sets}


def worst(errors: Sequence[PointError]) -> PointError:
    """The point with the largest error in units of its bound (the first of equals)."""
    if not errors:
        raise SurrogateError("no held-out points to judge")
    best = errors[0]
    for e in errors[1:]:
        if e.ratio > best.ratio:
            best = e
    return best


def misses(errors: Sequence[PointError]) -> list[PointError]:
    return [e for e in errors if e.ratio > 1.0]


HIST_EDGES_PCT = (0.0, 0.5, 1.0, 2.0, 3.0, 4.0, 5.0)


def histogram(errors: Sequence[PointError], arc_class: Callable[[PointError], str]
              ) -> dict[str, list[int]]:
    """Counts of held-out errors (percent of |ngspice|) per arc class, in the bins of
    HIST_EDGES_PCT and one above the last edge."""
    out: dict[str, list[int]] = {}
    for e in errors:
        counts = out.setdefault(arc_class(e), [0] * len(HIST_EDGES_PCT))
        k = sum(1 for edge in HIST_EDGES_PCT[1:] if e.pct >= edge)
        counts[k] += 1
    return out


# ---------------------------------------------------------------- command line


def arc_class(arc: dict) -> str:
    """An arc's class for the histograms: its timing_type, or for a combinational arc which
    side it starts from (the pad's own pin is 'pad' on both kits' IHP pads, PAD on sky130's)."""
    if arc["timing_type"] != "combinational":
        return arc["timing_type"]
    return "pad_to_core" if arc["related_pin"].lower() == "pad" else "core_to_pad"


def judge(sample_files: Sequence[str], fresh_dir: Path, pct: float, floor_ns: float
          ) -> tuple[list[PointError], dict[str, str]]:
    """Fit every sample file on its training rows and the fresh fragment of its cell, and
    return the errors at its held-out rows, and the class of each (cell, arc)."""
    if not sample_files:
        raise SurrogateError("no sample files given")
    errors, classes = [], {}
    for f in sample_files:
        s = load_samples(f)
        _, fresh = fresh_for(s, Path(fresh_dir) / f"{s.cell}.lib")
        fits = fit_cell(s, fresh)
        errors += heldout_errors(s, fresh, fits, pct, floor_ns)
        for slug, arc in s.arcs.items():
            classes[f"{s.cell} {slug}"] = arc_class(arc)
    return errors, classes


def _gate_lines(errors: Sequence[PointError], classes: dict[str, str]
               ) -> tuple[list[str], list[PointError]]:
    missed = misses(errors)
    hist = histogram(errors, lambda e: classes[f"{e.cell} {e.arc}"])
    bins = [f"{a:g}-{b:g}%" for a, b in zip(HIST_EDGES_PCT, HIST_EDGES_PCT[1:])]
    bins.append(f">={HIST_EDGES_PCT[-1]:g}%")
    lines = ["| arc class | points | " + " | ".join(bins) + " |",
             "|---|---|" + "---|" * len(bins)]
    for cls in sorted(hist):
        lines.append(f"| {cls} | {sum(hist[cls])} | " + " | ".join(map(str, hist[cls])) + " |")
    w = worst(errors)
    lines += ["", f"worst point (error over its bound, {w.ratio:.3f}): {w.label()}"]
    return lines, missed


def main(argv=None) -> int:
    import argparse
    import sys
    ap = argparse.ArgumentParser(prog="python -m duty_drift.surrogate")
    sub = ap.add_subparsers(dest="cmd", required=True)
    g = sub.add_parser("gate", help="the held-out gate: each held-out point within the bound")
    g.add_argument("--samples", nargs="+", required=True)
    g.add_argument("--fresh-dir", required=True)
    g.add_argument("--limit-pct", type=float, required=True)
    g.add_argument("--limit-ns", type=float, required=True)
    g.add_argument("--csv", default=None, help="every held-out point's error")
    a = ap.parse_args(argv)
    try:
        if not (a.limit_pct > 0 and a.limit_ns > 0):
            raise SurrogateError("--limit-pct and --limit-ns must be positive")
        errors, classes = judge(a.samples, Path(a.fresh_dir), a.limit_pct, a.limit_ns)
        lines, missed = _gate_lines(errors, classes)
        if a.csv:
            from .atomic import write_text
            rows = ["cell,arc,class,table,vector,slew_ns,load_pf,ngspice_ns,fit_ns,linear_ns,"
                    "error_ns,error_pct"]
            rows += [f"{e.cell},{e.arc},{classes[f'{e.cell} {e.arc}']},{e.table},{e.vector},"
                     f"{e.slew:g},{e.load:g},{e.sim:.6f},{e.pred:.6f},{e.linear:.6f},"
                     f"{e.error:.6f},{e.pct:.4f}" for e in errors]
            write_text(Path(a.csv), "\n".join(rows) + "\n")
    except Exception as err:          # a gate that cannot run fails
        print(f"held-out gate: ERROR {type(err).__name__}: {err}", file=sys.stderr)
        return 2
    print(f"held-out gate: {len(errors)} points of {len(a.samples)} sample files, bound "
          f"{a.limit_pct:g}% or {a.limit_ns * 1e3:g} ps")
    print("\n".join(lines))
    for e in missed:
        print(f"MISS {e.label()}")
    print(f"held-out gate: {'FAIL' if missed else 'PASS'} ({len(missed)} of {len(errors)} "
          "points past the bound)")
    return 1 if missed else 0


if __name__ == "__main__":
    raise SystemExit(main())

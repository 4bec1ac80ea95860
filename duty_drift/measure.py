"""Measurements on ngspice waveforms: threshold crossings, delay and slew at the library's
thresholds, charge over swing. A missing crossing is an error naming the point."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path: Path, ncols: int) -> tuple[np.ndarray, ...]:
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames: time, then vectors."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as err:
        raise MeasureError(f"{path}: unreadable waveform ({err})") from None
    if data.shape[1] != ncols or data.shape[0] < 3:
        raise MeasureError(f"{path}: expected {ncols} columns and rows, got {data.shape}")
    if not np.all(np.diff(data[:, 0]) >= 0):
        raise MeasureError(f"{path}: time is not monotonic")
    return tuple(data[:, i] for i in range(ncols))


def crossing(t: np.ndarray, v: np.ndarray, level: float, rising: bool, after: float,
             what: str) -> float:
    """First time after `after` at which v crosses level in the given direction (linear
    interpolation between time points)."""
    if rising:
        hit = (v[:-1] < level) & (v[1:] >= level)
    else:
        hit = (v[:-1] > level) & (v[1:] <= level)
    idx = np.nonzero(hit & (t[1:] > after))[0]
    if idx.size == 0:
        raise MeasureError(f"{what}: no {'rising' if rising else 'falling'} crossing of "
                           f"{level:.4g} V after {after:.4g} s")
    i = idx[0]
    t0, t1, v0, v1 = t[i], t[i + 1], v[i], v[i + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


@dataclass
class Thresholds:
    input_pct: float = 50.0        # input_threshold_pct (rise and fall equal in both kits)
    output_pct: float = 50.0
    slew_lower_pct: float = 10.0
    slew_upper_pct: float = 90.0
    slew_derate: float = 1.0       # slew_derate_from_library


def ramp_time(slew: float, th: Thresholds) -> float:
    """Full 0-100% time of a straight ramp whose threshold-to-threshold time, scaled by
    slew_derate_from_library, is the index slew."""
    return slew * th.slew_derate / ((th.slew_upper_pct - th.slew_lower_pct) / 100.0)


@dataclass
class Edge:
    delay: float
    transition: float


def edge(t, vin, vout, in_swing: float, out_swing: float, in_rising: bool, out_rising: bool,
         after: float, th: Thresholds, what: str) -> Edge:
    """Delay (input threshold to output threshold, each in its own domain) and transition
    (slew thresholds, divided by slew_derate_from_library) of one output edge. `after` is the
    start of the input edge: the output may cross before the input does (a negative delay,
    as where a 3.3 V pad drives a 1.2 V input stage)."""
    t_in = crossing(t, vin, in_swing * th.input_pct / 100, in_rising, after, what + " input")
    t_out = crossing(t, vout, out_swing * th.output_pct / 100, out_rising, after, what + " output")
    return Edge(t_out - t_in, transition(t, vout, out_swing, out_rising, after, th, what))


def transition(t, vout, out_swing: float, out_rising: bool, after: float, th: Thresholds,
               what: str) -> float:
    """Time between the slew thresholds of the first output edge after `after`, divided by
    slew_derate_from_library."""
    lo = out_swing * th.slew_lower_pct / 100
    hi = out_swing * th.slew_upper_pct / 100
    if out_rising:
        t_lo = crossing(t, vout, lo, True, after, what + " output lower")
        t_hi = crossing(t, vout, hi, True, t_lo, what + " output upper")
        slew = t_hi - t_lo
    else:
        t_hi = crossing(t, vout, hi, False, after, what + " output upper")
        t_lo = crossing(t, vout, lo, False, t_hi, what + " output lower")
        slew = t_lo - t_hi
    return slew / th.slew_derate


def settled(t, v, at: float, target: float, swing: float, what: str, tol: float = 0.02) -> None:
    """The waveform is within tol * swing of target at time `at` (before the next edge)."""
    value = float(np.interp(at, t, v))
    if abs(value - target) > tol * swing:
        raise MeasureError(f"{what}: {value:.4g} V at {at:.4g} s, not within "
                           f"{tol * 100:.0f}% of {target:.4g} V: the half period is too short")


def charge_conserved(t, i, start: float, stop: float) -> float:
    """Charge that the simulator moved over [start, stop]: ngspice's current at a time point is
    the backward difference over the step that ends there, so each sample counts over the step
    before it (clipped at start). Trapezoids would add i * h / 2 at a ramp's sharp end."""
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"charge window {start:.4g}..{stop:.4g} s outside the waveform")
    n = np.nonzero((t > start) & (t <= stop))[0]
    if n.size == 0 or n[0] == 0:
        raise MeasureError(f"charge window {start:.4g}..{stop:.4g} s holds no time step")
    left = np.maximum(t[n - 1], start)
    q = float(np.sum(i[n] * (t[n] - left)))
    if t[n[-1]] < stop:                  # the step that ends past stop, clipped
        k = n[-1] + 1
        q += float(i[k] * (stop - t[n[-1]]))
    return q


PAD_SHARE_MAX = 0.5   # the pad's own capacitance may take at most this share of the pull's current


def driver_current(t, v_pad, i_out, c_pad_f: float) -> tuple[np.ndarray, np.ndarray]:
    """The driver's current out of the pad pin: the pin's current out (i_out) plus what the pad's
    own capacitance delivers, C_pad dv/dt (central differences). Repeated time points, which
    ngspice writes at some breakpoints, are dropped first. Returns (t, i_driver)."""
    t, v_pad, i_out = (np.asarray(x, dtype=float) for x in (t, v_pad, i_out))
    keep = np.concatenate(([True], np.diff(t) > 0))
    t, v_pad, i_out = t[keep], v_pad[keep], i_out[keep]
    if t.size < 3:
        raise MeasureError("driver current: fewer than 3 distinct time points")
    return t, i_out + c_pad_f * np.gradient(v_pad, t)


@dataclass
class Release:
    delay: float        # s: input threshold to the driver's current at its share of i0
    transition: float   # s: the driver's current from the upper to the lower slew threshold
    i0: float           # A: the driver's current just before the edge, out of the pad pin


def release(t, vi, v_pad, i_out, c_pad_f: float, c_load_f: float, v_in: float,
            in_rising: bool, level: int, i_min: float, after: float, share: float,
            th: Thresholds, what: str) -> Release:
    """The release of a three-state driver that holds the pad at `level` (0 or 1) against a
    pull to the other rail (decks/three_state.sp states the definition).

    The driver's current is the pad pin's current out (i_out) plus C_pad dv/dt; i0 is its value
    at `after` (the enable edge's start), and it must push towards `level` by at least i_min.
    delay: from the input's input_threshold_pct to the first fall of the current to `share`
    of i0, after which it must not rise past that share again. transition: from the current's
    fall through slew_upper_threshold_pct to slew_lower_threshold_pct of i0, divided by
    slew_derate_from_library. The pad's own capacitance must take no more than PAD_SHARE_MAX of
    the pull's current at this load (C_pad / (C_pad + C_load))."""
    if not 0 < share < 1:
        raise MeasureError(f"{what}: share {share:g} is not between 0 and 1")
    if not (c_pad_f >= 0 and c_load_f > 0):
        raise MeasureError(f"{what}: pad capacitance {c_pad_f:g} F, load {c_load_f:g} F")
    floor = c_pad_f / (c_pad_f + c_load_f)
    if floor > PAD_SHARE_MAX:
        raise MeasureError(f"{what}: the pad's own capacitance takes {floor:.1%} of the pull's "
                           f"current at {c_load_f:g} F, more than {PAD_SHARE_MAX:.0%}")
    t_in = crossing(t, vi, v_in * th.input_pct / 100, in_rising, after, what + " input")
    td, i_drv = driver_current(t, v_pad, i_out, c_pad_f)
    i0 = float(np.interp(after, td, i_drv))
    toward = i0 if level else -i0
    if not toward >= i_min:
        raise MeasureError(f"{what}: the driver carries {i0 * 1e3:.4g} mA out of the pad before "
                           f"the disable; holding it at {level} against the pull needs "
                           f"{'+' if level else '-'}{i_min * 1e3:.4g} mA or more")
    ratio = i_drv / i0
    t_rel = crossing(td, ratio, share, False, after, what + " driver current")
    back = np.nonzero((ratio[:-1] <= share) & (ratio[1:] > share) & (td[:-1] >= t_rel))[0]
    if back.size:
        raise MeasureError(f"{what}: the driver's current rises past {share:.0%} of its value "
                           f"again at {td[back[0] + 1]:.4g} s, after its release at {t_rel:.4g} s")
    t_hi = crossing(td, ratio, th.slew_upper_pct / 100, False, after, what + " current upper")
    t_lo = crossing(td, ratio, th.slew_lower_pct / 100, False, t_hi, what + " current lower")
    return Release(t_rel - t_in, (t_lo - t_hi) / th.slew_derate, i0)

"""NLDM table lookup as OpenSTA does it (liberty/TableModel.cc, Table2::findValue).

index_1 is input_net_transition, index_2 is total_output_net_capacitance. Inside the
grid the value is bilinear in the enclosing interval; outside it, the end interval is
extended linearly (no clamping). An axis with one point is constant along it.
"""

from __future__ import annotations

from typing import Sequence

import numpy as np


def axis_interval(axis: np.ndarray, x: float) -> int:
    """Index of the lower point of the interval used for x: clamped to [0, len-2]."""
    n = len(axis)
    if n <= 1 or x <= axis[0]:
        return 0
    if x >= axis[-1]:
        return n - 2
    return int(np.searchsorted(axis, x, side="right")) - 1


def _check_axis(axis: np.ndarray, name: str) -> None:
    if axis.ndim != 1 or axis.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D axis, got shape {axis.shape}")
    if not np.all(np.isfinite(axis)):
        raise ValueError(f"{name} holds a non-finite value: {axis.tolist()}")
    if axis.size > 1 and not np.all(np.diff(axis) > 0):
        raise ValueError(f"{name} is not strictly increasing: {axis.tolist()}")


def lookup(index_1: Sequence[float], index_2: Sequence[float],
           values: Sequence[Sequence[float]], x1: float, x2: float) -> float:
    """Value of an NLDM table at (x1 = input_net_transition, x2 = total_output_net_capacitance)."""
    axis_1 = np.asarray(index_1, dtype=float).reshape(-1)
    axis_2 = np.asarray(index_2, dtype=float).reshape(-1)
    table = np.asarray(values, dtype=float)
    _check_axis(axis_1, "index_1")
    _check_axis(axis_2, "index_2")
    if table.shape != (axis_1.size, axis_2.size):
        raise ValueError(f"values has shape {table.shape}, index_1 x index_2 is "
                         f"({axis_1.size}, {axis_2.size})")

    i = axis_interval(axis_1, x1)
    j = axis_interval(axis_2, x2)
    if axis_1.size > 1:
        dx1 = (x1 - axis_1[i]) / (axis_1[i + 1] - axis_1[i])
        i_up = i + 1
    else:
        dx1, i_up = 0.0, i
    if axis_2.size > 1:
        dx2 = (x2 - axis_2[j]) / (axis_2[j + 1] - axis_2[j])
        j_up = j + 1
    else:
        dx2, j_up = 0.0, j

    return float((1 - dx1) * (1 - dx2) * table[i, j]
                 + dx1 * (1 - dx2) * table[i_up, j]
                 + dx1 * dx2 * table[i_up, j_up]
                 + (1 - dx1) * dx2 * table[i, j_up])

"""NLDM table lookup."""

from __future__ import annotations

import math
from typing import Sequence

import numpy as np

__all__ = ["Table"]


def _axis(name: str, index: Sequence[float]) -> np.ndarray:
    a = np.asarray(index, dtype=float)
    if a.ndim != 1 or a.size == 0:
        raise ValueError(f"{name}: need a 1-D index with at least one point, got shape {a.shape}")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name}: index holds NaN or inf: {a.tolist()}")
    if a.size > 1 and not np.all(np.diff(a) > 0):
        raise ValueError(f"{name}: index is not strictly increasing: {a.tolist()}")
    return a


def _bracket(axis: np.ndarray, x: float) -> tuple[int, float]:
    """Lower point i of the interval used for x, and the fraction (x - a[i]) / (a[i+1] - a[i]).

    The fraction is below 0 or above 1 outside the grid.
    """
    n = axis.size
    if x <= axis[0]:
        i = 0
    elif x >= axis[-1]:
        i = n - 2
    else:
        i = int(np.searchsorted(axis, x, side="right")) - 1
        i = min(i, n - 2)
    return i, (x - axis[i]) / (axis[i + 1] - axis[i])


class Table:
    """NLDM table, `Table(index_1, values)` (1-D) or `Table(index_1, values, index_2)` (2-D).

    values[i] belongs to index_1[i], and values[i][j] to (index_1[i], index_2[j]), as in Liberty.
    Lookup interpolates as OpenSTA does. Inside the grid it is linear (1-D) or bilinear (2-D),
    outside it extrapolates linearly from the first or last interval, and an axis with one index
    point is constant along that axis.
    """

    def __init__(self, index_1: Sequence[float], values, index_2: Sequence[float] | None = None):
        self.index_1 = _axis("index_1", index_1)
        self.index_2 = None if index_2 is None else _axis("index_2", index_2)
        v = np.asarray(values, dtype=float)
        shape = (self.index_1.size,) if self.index_2 is None else (self.index_1.size, self.index_2.size)
        if v.shape != shape:
            raise ValueError(f"values: shape {v.shape} does not match the index lengths {shape}")
        if not np.all(np.isfinite(v)):
            raise ValueError(f"values: hold NaN or inf: {v.tolist()}")
        self.values = v

    @property
    def ndim(self) -> int:
        return 1 if self.index_2 is None else 2

    def at(self, x1: float, x2: float | None = None) -> float:
        """Value at index_1 = x1 (and index_2 = x2 for a 2-D table)."""
        if not math.isfinite(x1):
            raise ValueError(f"x1 is not finite: {x1}")
        if self.index_2 is None:
            if x2 is not None:
                raise ValueError("1-D table: x2 must be None")
            return self._at_1d(self.index_1, self.values, x1)
        if x2 is None:
            raise ValueError("2-D table: x2 is needed")
        if not math.isfinite(x2):
            raise ValueError(f"x2 is not finite: {x2}")
        if self.index_1.size == 1:
            return self._at_1d(self.index_2, self.values[0], x2)
        if self.index_2.size == 1:
            return self._at_1d(self.index_1, self.values[:, 0], x1)
        i, d1 = _bracket(self.index_1, x1)
        j, d2 = _bracket(self.index_2, x2)
        v = self.values
        return float(
            (1 - d1) * (1 - d2) * v[i, j]
            + d1 * (1 - d2) * v[i + 1, j]
            + (1 - d1) * d2 * v[i, j + 1]
            + d1 * d2 * v[i + 1, j + 1]
        )

    @staticmethod
    def _at_1d(axis: np.ndarray, v: np.ndarray, x: float) -> float:
        if axis.size == 1:
            return float(v[0])
        i, d = _bracket(axis, x)
        return float((1 - d) * v[i] + d * v[i + 1])

    def __repr__(self) -> str:
        if self.index_2 is None:
            return f"Table(index_1={self.index_1.tolist()}, values={self.values.tolist()})"
        return (f"Table(index_1={self.index_1.tolist()}, values={self.values.tolist()}, "
                f"index_2={self.index_2.tolist()})")

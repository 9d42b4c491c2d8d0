"""Maxwell capacitance matrix"""

from dataclasses import dataclass

import numpy as np

from .. import FlowError


@dataclass
class CapMatrix:
    """Maxwell matrix over a window's conductors, the substrate left out.

    Q = C V with every conductor but one at 0 V and the substrate at 0 V, so
    C[i, i] is the total of conductor i, -C[i, j] its coupling to j, and the
    column sum its capacitance to the substrate. Values are in farads.

    A field solver fills only the columns of its masters, so the matrix may
    hold a column for each name in masters (all names when masters is not
    given). Totals, ground and couplings are read from a master's column.
    """

    names: list
    matrix: np.ndarray
    masters: list | None = None

    def __post_init__(self):
        self.matrix = np.asarray(self.matrix, dtype=float)
        self.names = list(self.names)
        self.masters = list(self.names if self.masters is None else self.masters)
        count = len(self.names)
        if self.matrix.shape != (count, len(self.masters)):
            raise FlowError(f"capacitance matrix is {self.matrix.shape}, expected "
                            f"{count} x {len(self.masters)}")
        if len(set(self.names)) != count:
            raise FlowError("capacitance matrix names a conductor twice")
        if len(set(self.masters)) != len(self.masters):
            raise FlowError("capacitance matrix names a master twice")
        unknown = sorted(set(self.masters) - set(self.names))
        if unknown:
            raise FlowError(f"master {unknown[0]} is not among the conductors")
        if not np.all(np.isfinite(self.matrix)):
            raise FlowError("capacitance matrix holds a value that is not finite")
        self.index = {name: number for number, name in enumerate(self.names)}
        self.column = {name: number for number, name in enumerate(self.masters)}

    @classmethod
    def from_parts(cls, names, ground: dict, coupling: dict) -> "CapMatrix":
        """Build the matrix from ground capacitances and couplings keyed by (a, b) in either order."""
        names = list(names)
        index = {name: number for number, name in enumerate(names)}
        matrix = np.zeros((len(names), len(names)))
        for name, value in ground.items():
            if name not in index:
                raise FlowError(f"ground capacitance of unknown conductor {name}")
            matrix[index[name], index[name]] += value
        for (first, second), value in coupling.items():
            if first == second:
                raise FlowError(f"coupling of {first} to itself")
            for name in (first, second):
                if name not in index:
                    raise FlowError(f"coupling to unknown conductor {name}")
            i, j = index[first], index[second]
            matrix[i, j] -= value
            matrix[j, i] -= value
            matrix[i, i] += value
            matrix[j, j] += value
        return cls(names, matrix)

    def _column(self, name) -> np.ndarray:
        if name not in self.column:
            what = "not a master" if name in self.index else "not a conductor"
            raise FlowError(f"{name} is {what} of this capacitance matrix")
        return self.matrix[:, self.column[name]]

    def total(self, name) -> float:
        return float(self._column(name)[self.index[name]])

    def ground(self, name) -> float:
        return float(self._column(name).sum())

    def coupling(self, first, second) -> float:
        if first == second:
            raise FlowError(f"coupling of {first} to itself")
        if first not in self.column and second in self.column:
            first, second = second, first
        if second not in self.index:
            raise FlowError(f"{second} is not a conductor of this capacitance matrix")
        return float(-self._column(first)[self.index[second]])

    def couplings(self, name) -> dict:
        """Return the couplings of one master to every other conductor, zeros left out."""
        column = self._column(name)
        i = self.index[name]
        return {other: float(-column[j]) for j, other in enumerate(self.names)
                if j != i and column[j] != 0.0}

    def asymmetry(self) -> float:
        """Return the largest |C_ij - C_ji| / C_ii over pairs of masters, 0 for fewer than two."""
        worst = 0.0
        for first in self.masters:
            for second in self.masters:
                if first < second:
                    forward = self._column(second)[self.index[first]]
                    backward = self._column(first)[self.index[second]]
                    scale = min(self.total(first), self.total(second))
                    if not scale > 0:
                        raise FlowError(f"master {first if self.total(first) <= 0 else second} "
                                        f"has no positive total capacitance")
                    worst = max(worst, abs(forward - backward) / scale)
        return worst

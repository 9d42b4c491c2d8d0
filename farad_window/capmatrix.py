"""Maxwell capacitance matrix"""

from dataclasses import dataclass

import numpy as np

from . import FlowError


@dataclass
class CapMatrix:
    """Maxwell matrix over a window's conductors, the substrate left out.

    Q = C V with every conductor but one at 0 V and the substrate at 0 V, so
    C[i, i] is the total of conductor i, -C[i, j] its coupling to j, and the
    row sum its capacitance to the substrate. Values are in farads.
    """

    names: list
    matrix: np.ndarray

    def __post_init__(self):
        self.matrix = np.asarray(self.matrix, dtype=float)
        count = len(self.names)
        if self.matrix.shape != (count, count):
            raise FlowError(f"capacitance matrix is {self.matrix.shape}, expected {count} x {count}")
        if len(set(self.names)) != count:
            raise FlowError("capacitance matrix names a conductor twice")
        if not np.all(np.isfinite(self.matrix)):
            raise FlowError("capacitance matrix holds a value that is not finite")
        self.index = {name: number for number, name in enumerate(self.names)}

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

    def total(self, name) -> float:
        i = self.index[name]
        return float(self.matrix[i, i])

    def ground(self, name) -> float:
        i = self.index[name]
        return float(self.matrix[i].sum())

    def coupling(self, first, second) -> float:
        if first == second:
            raise FlowError(f"coupling of {first} to itself")
        return float(-self.matrix[self.index[first], self.index[second]])

    def couplings(self, name) -> dict:
        """Return the couplings of one conductor to every other, zeros left out."""
        i = self.index[name]
        return {other: float(-self.matrix[i, j]) for j, other in enumerate(self.names)
                if j != i and self.matrix[i, j] != 0.0}

"""NLDM tables: interpolation and the error between grid points"""

from bisect import bisect_right
from dataclasses import dataclass

from .. import FlowError

BOUND_PCT = 5.0       # arc error bound, percent of the simulated value
BOUND_PS = 2.0        # or this many picoseconds, the larger
TARGET_SHARE = 0.8    # index refinement aims inside this share of the bound


def allowed_error(simulated_s, share=1.0):
    """Largest allowed |table - simulation| in seconds."""
    return share * max(BOUND_PCT / 100.0 * abs(simulated_s), BOUND_PS * 1e-12)


def _bracket(index, x):
    """Return the lower index of the interval used for x, extrapolating at the ends."""
    if len(index) < 2:
        raise FlowError(f"index {index} needs two values")
    k = bisect_right(index, x) - 1
    return min(max(k, 0), len(index) - 2)


def interpolate(index1, index2, values, x, y):
    """Bilinear interpolation in a table values[i][j] at (index1, index2) = (x, y)."""
    if len(values) != len(index1) or any(len(row) != len(index2) for row in values):
        raise FlowError("table shape does not match its index")
    i = _bracket(index1, x)
    j = _bracket(index2, y)
    x0, x1 = index1[i], index1[i + 1]
    y0, y1 = index2[j], index2[j + 1]
    u = (x - x0) / (x1 - x0)
    v = (y - y0) / (y1 - y0)
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def check_points(slews, loads):
    """Return the points between grid points that are simulated to judge the index.

    Each point is (slew, load, kind, i, j): kind "slew" lies half-way along the slew
    interval i at load j, "load" half-way along load interval j at slew i, and
    "centre" in the middle of cell (i, j).
    """
    points = []
    for i in range(len(slews) - 1):
        mid_slew = 0.5 * (slews[i] + slews[i + 1])
        for j in range(len(loads)):
            points.append((mid_slew, loads[j], "slew", i, j))
    for i in range(len(slews)):
        for j in range(len(loads) - 1):
            points.append((slews[i], 0.5 * (loads[j] + loads[j + 1]), "load", i, j))
    for i in range(len(slews) - 1):
        for j in range(len(loads) - 1):
            points.append((0.5 * (slews[i] + slews[i + 1]), 0.5 * (loads[j] + loads[j + 1]),
                           "centre", i, j))
    return points


@dataclass
class Miss:
    table: str
    slew: float
    load: float
    kind: str
    i: int
    j: int
    table_s: float
    simulated_s: float

    @property
    def ratio(self):
        """Error as a share of the allowed error; above 1 misses the bound."""
        return abs(self.table_s - self.simulated_s) / allowed_error(self.simulated_s)

    def describe(self):
        error = self.table_s - self.simulated_s
        return (f"{self.table} at slew {self.slew:.4g} ns, load {self.load:.4g} pF: "
                f"table {self.table_s * 1e12:.2f} ps, ngspice {self.simulated_s * 1e12:.2f} ps, "
                f"error {error * 1e12:+.2f} ps ({100 * error / self.simulated_s:+.2f}%)")


def judge(name, slews, loads, grid, measured, share=1.0):
    """Compare a table built from grid values with the simulated check points.

    grid maps (slew, load) to a value at every grid point; measured maps each check
    point's (slew, load) to its simulated value. Returns every check point whose
    error exceeds share of the bound, worst first.
    """
    values = [[grid[(s, l)] for l in loads] for s in slews]
    misses = []
    for slew, load, kind, i, j in check_points(slews, loads):
        if (slew, load) not in measured:
            raise FlowError(f"{name}: check point slew {slew:.4g}, load {load:.4g} not simulated")
        simulated = measured[(slew, load)]
        table = interpolate(slews, loads, values, slew, load)
        if abs(table - simulated) > allowed_error(simulated, share):
            misses.append(Miss(name, slew, load, kind, i, j, table, simulated))
    misses.sort(key=lambda miss: miss.ratio, reverse=True)
    return misses


def refine(slews, loads, misses):
    """Return new slew and load indexes with the midpoints that the misses call for."""
    new_slews, new_loads = set(slews), set(loads)
    for miss in misses:
        if miss.kind in ("slew", "centre"):
            new_slews.add(0.5 * (slews[miss.i] + slews[miss.i + 1]))
        if miss.kind in ("load", "centre"):
            new_loads.add(0.5 * (loads[miss.j] + loads[miss.j + 1]))
    return sorted(new_slews), sorted(new_loads)


def worst(misses):
    """Return the miss furthest past its bound, or None."""
    return max(misses, key=lambda miss: miss.ratio, default=None)

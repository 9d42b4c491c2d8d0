"""Label references and label errors"""

import hashlib
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import FlowError
from .capmatrix import CapMatrix

TOTAL_LIMIT = 0.005     # largest error of a label's total
COUPLING_LIMIT = 0.02   # largest error of a coupling of at least SHARE of its master's total
SHARE = 0.01
# Hold each further term of a label's budget (far spacing, truncation, snap, walls) to this share of the limits
QUARTER = 0.25
# Take a fitted order only within these bounds; outside them the differences of the levels do not
# fall like a power of the spacing, and the finest pair is extrapolated with the fixed order instead
ORDERS = (0.5, 3.0)


def relative_error(value: float, reference: float) -> float | None:
    """Return (value - reference) / reference, or None where the reference is 0."""
    if reference == 0.0:
        return None
    return (value - reference) / reference


def reference_path(case: Path) -> Path:
    case = Path(case)
    return case.parent / f"{case.stem}.reference.json"


def file_digest(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def write_reference(case: Path, estimate: CapMatrix, fields: dict) -> Path:
    """Write the reference of a case beside it, with the case's digest, and return its path."""
    path = reference_path(case)
    record = {**fields, "case": Path(case).name, "case_digest": file_digest(case), "names": estimate.names,
              "masters": estimate.masters, "estimate_fF": (estimate.matrix * 1e15).tolist()}
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path


def read_reference(case: Path) -> tuple[CapMatrix, dict]:
    """Read the committed reference of a case, or stop naming the file when it is missing, garbled or
    written for another version of the case."""
    path = reference_path(case)
    if not path.is_file():
        raise FlowError(f"{path}: no reference for {case}; write it with the script that the case names")
    try:
        record = json.loads(path.read_text())
        matrix = CapMatrix(record["names"], np.array(record["estimate_fF"], dtype=float) * 1e-15,
                           record["masters"])
        written_for = record["case_digest"]
    except (ValueError, KeyError, TypeError, FlowError) as error:
        raise FlowError(f"{path}: cannot read the reference: {error}") from error
    if written_for != file_digest(case):
        raise FlowError(f"{path}: written for another {Path(case).name} (digest {written_for[:12]}, the case "
                        f"has {file_digest(case)[:12]}); write the reference again")
    return matrix, record


def three_level(coarse: np.ndarray, middle: np.ndarray, fine: np.ndarray, order: float):
    """Return the Richardson estimate from three nested levels with the order fitted per value.

    Where the two differences do not shrink like a power of the spacing (a sign
    change, or a fitted order outside ORDERS), the finest pair is extrapolated
    with the given order. Return the estimates, the orders used and a mask of
    the values that took the fitted order.
    """
    first, second = middle - coarse, fine - middle
    with np.errstate(divide="ignore", invalid="ignore"):
        fitted = np.log2(first / second)
    usable = np.isfinite(fitted) & (fitted >= ORDERS[0]) & (fitted <= ORDERS[1])
    used = np.where(usable, fitted, order)
    return fine + second / (2 ** used - 1), used, usable


@dataclass
class Errors:
    """The largest errors of a set of labels against their references."""

    total: float = 0.0
    total_at: str = ""
    coupling: float = 0.0
    coupling_at: str = ""
    totals: int = 0
    couplings: int = 0
    # Keep (master, capacitance, share of the total, signed change) of each value measured
    changes: list = field(default_factory=list)

    def holds(self, total_limit: float = TOTAL_LIMIT, coupling_limit: float = COUPLING_LIMIT) -> bool:
        return self.total <= total_limit and self.coupling <= coupling_limit

    def misses(self, total_limit: float, coupling_limit: float) -> list:
        """Return the changes past their limit: a total's capacitance is "total", with share 1."""
        return [change for change in self.changes
                if abs(change[3]) > (total_limit if change[1] == "total" else coupling_limit)]

    def line(self) -> str:
        return (f"{self.totals} totals, worst {100 * self.total:.3f}% ({self.total_at}); {self.couplings} "
                f"couplings of at least {100 * SHARE:g}%, worst {100 * self.coupling:.3f}% ({self.coupling_at})")


def worst_errors(matrix: CapMatrix, reference: CapMatrix, share: float = SHARE, errors: Errors | None = None) -> Errors:
    """Return the largest error of a master's total and of its couplings of at least share of the total.

    A coupling that the label does not hold counts as zero. Give errors to
    gather several labels into one result.
    """
    errors = errors or Errors()
    for master in reference.masters:
        if master not in matrix.masters:
            raise FlowError(f"the label has no master {master}")
        total = reference.total(master)
        if not total > 0:
            raise FlowError(f"the reference total of {master} is {total:g} F, not above zero")
        signed = relative_error(matrix.total(master), total)
        change = abs(signed)
        errors.changes.append((master, "total", 1.0, signed))
        errors.totals += 1
        if change > errors.total or not errors.total_at:
            errors.total, errors.total_at = change, master
        for other in reference.names:
            if other == master:
                continue
            coupling = reference.coupling(master, other)
            if coupling >= share * total:
                mine = matrix.coupling(master, other) if other in matrix.names else 0.0
                signed = relative_error(mine, coupling)
                change = abs(signed)
                errors.changes.append((master, other, coupling / total, signed))
                errors.couplings += 1
                if change > errors.coupling or not errors.coupling_at:
                    errors.coupling, errors.coupling_at = change, f"{master} to {other}"
    if not math.isfinite(errors.total) or not math.isfinite(errors.coupling):
        raise FlowError("a label error is not finite")
    return errors


def walls_misses(entry: dict) -> list:
    """Return the kinds ("total", "coupling") of a class's walls term that lie past a quarter of their limit."""
    limits = {"total": QUARTER * TOTAL_LIMIT, "coupling": QUARTER * COUPLING_LIMIT}
    return [kind for kind, limit in limits.items() if entry[kind] > limit]


def errors_summary(errors) -> tuple[int, float, float]:
    """Return the count, the MAPE and the MRSE of a list of relative errors."""
    errors = [float(error) for error in errors]
    if not errors:
        raise FlowError("no relative error to summarise")
    if not all(math.isfinite(error) for error in errors):
        raise FlowError("a relative error is not finite")
    count = len(errors)
    return (count, sum(abs(error) for error in errors) / count,
            sum(error * error for error in errors) / count)

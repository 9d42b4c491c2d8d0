"""Magic against the labels"""

import csv
import io
import json
import math
from pathlib import Path

from .. import FlowError
from ..runs import SIZES, read_toml, read_windows, write_atomic
from .capmatrix import CapMatrix
from .label import (label_digest, left_out_line, left_out_path, read_label, read_left_out, read_truncation,
                    read_walls, truncation_path, walls_path)
from .magic import HEADER, SUBSTRATE
from .reference import errors_summary, relative_error
from .stack import stack_path

FEMTO = 1e-15
GROUPS = ("all", "size", "layer", "region")
TOTAL_TOLERANCE = 1e-4
COUNTED_SHARE = 0.01            # a coupling counts from 1% of its master's label total
COLUMNS = ["window", "size", "region", "master", "master_net", "master_layer", "kind", "other",
           "other_net", "other_layer", "distance_um", "magic_fF", "label_fF", "label_step_fF", "error", "counted"]


BUDGET_PARTS = ("extrapolation", "far", "truncation", "snapping", "walls")


def budget_path(stack_file: Path) -> Path:
    return Path(stack_file).parent / "label_budget.toml"


def read_budget(path: Path) -> dict:
    """Return each size class's label error budget, {"total": share, "coupling": share}: the sum of the
    extrapolation's, the far spacing's, the truncation's, the far shapes' snapping's and the walls' worst
    cases."""
    if not Path(path).is_file():
        raise FlowError(f"{path}: no label error budget; compare prints each class's budget beside Magic's error")
    table = read_toml(Path(path), "label error budget")
    budget = {}
    for size, entry in table.items():
        sums = {}
        for kind in ("total", "coupling"):
            parts = []
            for part in BUDGET_PARTS:
                key = f"{part}_{kind}"
                value = entry.get(key) if isinstance(entry, dict) else None
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not value >= 0:
                    raise FlowError(f"{path}: [{size}] {key} must be a share of at least 0, not {value!r}")
                parts.append(float(value))
            sums[kind] = sum(parts)
        budget[size] = sums
    return budget


def read_manifest(path: Path) -> tuple[list, float]:
    """Return the conductors of a window manifest, each with its name, net, main layer and polygons, and the
    manifest's database unit in um."""
    if not path.is_file():
        raise FlowError(f"{path} is missing; run 'farad-window cut' first")
    try:
        manifest = json.loads(path.read_text())
        conductors, dbu = manifest["conductors"], manifest["dbu"]
        names = [conductor["name"] for conductor in conductors]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"cannot read the conductors of {path}: {error}") from error
    for conductor in conductors:
        missing = [key for key in ("net", "main_layer") if key not in conductor]
        if missing:
            raise FlowError(f"{path}: conductor {conductor['name']} has no {missing[0]}")
    if SUBSTRATE in names or len(set(names)) != len(names):
        raise FlowError(f"{path} names {SUBSTRATE} or a conductor twice")
    return conductors, dbu


def read_magic_table(path: Path, names: list) -> CapMatrix:
    """Read Magic's table of a window into a matrix, and check each total against its parts."""
    if not path.is_file():
        raise FlowError(f"{path} is missing; run 'farad-window extract' first")
    known = set(names)
    totals, ground, coupling, parts, lines = {}, {}, {}, {}, {}
    header = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{number}"
        if line.startswith("#") or not line.strip():
            continue
        if not header:
            if line.strip() != HEADER:
                raise FlowError(f"{where}: expected the header {HEADER}, found {line!r}")
            header = True
            continue

        # Check the fields of one row
        fields = line.split(",")
        if len(fields) != 4:
            raise FlowError(f"{where}: expected 4 fields, found {line!r}")
        name, kind, other, text = (field.strip() for field in fields)
        try:
            value = float(text) * FEMTO
        except ValueError:
            raise FlowError(f"{where}: {text!r} is not a capacitance") from None
        if not math.isfinite(value):
            raise FlowError(f"{where}: capacitance {text} is not finite")
        if name not in known:
            raise FlowError(f"{where}: conductor {name} is not in the window manifest")
        if kind == "total" and other == "":
            if name in totals:
                raise FlowError(f"{where}: second total of {name}")
            totals[name] = value
            lines[name] = where
        elif kind == "ground" and other == SUBSTRATE:
            if name in ground:
                raise FlowError(f"{where}: second ground capacitance of {name}")
            ground[name] = value
            parts.setdefault(name, []).append(value)
        elif kind == "coupling":
            if other not in known or other == name:
                raise FlowError(f"{where}: coupling of {name} to {other or 'nothing'}, "
                                f"which is no other conductor of the manifest")
            pair = tuple(sorted((name, other)))
            # Take each pair once, since Magic's table lists it under both conductors
            if pair in coupling and not math.isclose(coupling[pair], value, rel_tol=TOTAL_TOLERANCE,
                                                     abs_tol=1e-6 * FEMTO):
                raise FlowError(f"{where}: coupling {name}-{other} of {value / FEMTO:.6f} fF, "
                                f"but {coupling[pair] / FEMTO:.6f} fF under {other}")
            coupling.setdefault(pair, value)
            parts.setdefault(name, []).append(value)
        else:
            raise FlowError(f"{where}: unknown row {kind!r} to {other!r}")
    if not header:
        raise FlowError(f"{path} has no header {HEADER}")

    # Check every total against its ground and couplings
    for name in names:
        if name not in totals:
            raise FlowError(f"{path}: no total for conductor {name}")
        sum_of_parts = sum(parts.get(name, []))
        # Allow the rounding of the six printed decimals on top, so a tiny conductor passes
        slack = TOTAL_TOLERANCE * abs(totals[name]) + 5e-7 * FEMTO * (len(parts.get(name, [])) + 1)
        if abs(sum_of_parts - totals[name]) > slack:
            raise FlowError(f"{lines[name]}: total of {name} is {totals[name] / FEMTO:.6f} fF, "
                            f"but its ground and couplings add up to {sum_of_parts / FEMTO:.6f} fF")
    return CapMatrix.from_parts(names, ground, coupling)


def conductor_regions(conductors: list, dbu: float, where: Path) -> dict:
    """Return a KLayout region of each conductor's shapes on all its layers, merged, in database units."""
    import klayout.db as db

    if isinstance(dbu, bool) or not isinstance(dbu, (int, float)) or not dbu > 0:
        raise FlowError(f"{where}: the database unit must be a length above 0, not {dbu!r}")
    regions = {}
    for conductor in conductors:
        polygons = conductor.get("polygons")
        if not isinstance(polygons, dict) or not polygons:
            raise FlowError(f"{where}: conductor {conductor['name']} has no polygons, which the distance of its "
                            f"couplings needs; cut the window again")
        region = db.Region()
        try:
            for layer_polygons in polygons.values():
                for points in layer_polygons:
                    region.insert(db.Polygon([db.Point(round(x / dbu), round(y / dbu)) for x, y in points]))
        except (TypeError, ValueError) as error:
            raise FlowError(f"{where}: garbled polygon of conductor {conductor['name']}: {error}") from error
        regions[conductor["name"]] = region.merged()
    return regions


def plan_distance(first, second, dbu: float) -> float:
    """Return the least distance in plan view between two conductors' regions, in um: 0 where they touch
    or overlap, whatever their layers."""
    if first.is_empty() or second.is_empty():
        raise FlowError("a conductor without shapes has no distance")
    if not (first & second).is_empty() or not first.interacting(second).is_empty():
        return 0.0
    box = first.bbox() + second.bbox()
    reach = math.ceil(math.hypot(box.width(), box.height())) + 1
    pairs = first.separation_check(second, reach)
    if pairs.is_empty():
        raise FlowError("no distance found between two conductors within their common box")
    return min(pair.distance() for pair in pairs.each()) * dbu


def table_magic_version(path: Path) -> str:
    """Return the version of Magic named in the first line of a window's Magic table."""
    first = path.read_text().split("\n", 1)[0]
    if not first.startswith("# magic ") or not first[len("# magic "):].strip():
        raise FlowError(f"{path}: the first line does not name Magic's version: {first!r}")
    return first[len("# magic "):].strip()


def compare_window(window: dict, conductors: list, magic: CapMatrix, label: CapMatrix,
                   step: CapMatrix, where: Path, regions: dict | None = None, dbu: float = 0.0) -> list:
    """Return the rows of one window, a group of them per labelled master, each with the label's step
    from G to G/2."""
    names = [conductor["name"] for conductor in conductors]
    if set(label.names) - set(names) or (label.masters and set(label.names) != set(names)):
        raise FlowError(f"{where} does not hold the conductors of the window manifest")
    if step.names != label.names or step.masters != label.masters:
        raise FlowError(f"{where}: the step part does not hold the conductors and masters of the label")
    by_name = {conductor["name"]: conductor for conductor in conductors}
    rows = []
    for master in sorted(label.masters, key=names.index):
        label_total = label.total(master)
        cases = [("total", "", magic.total(master), label_total),
                 ("ground", "substrate", magic.ground(master), label.ground(master))]
        label_couplings, magic_couplings = label.couplings(master), magic.couplings(master)
        for other in names:
            if other in label_couplings or other in magic_couplings:
                cases.append(("coupling", other, magic_couplings.get(other, 0.0),
                              label_couplings.get(other, 0.0)))
        steps = [step.total(master), step.ground(master)]
        steps += [step.coupling(master, other) for _, other, _, _ in cases[2:]]

        # Make a row per case, and count it by kind
        for (kind, other, magic_value, label_value), step_value in zip(cases, steps):
            error = relative_error(magic_value, label_value)
            if error is None or kind == "ground":
                counted = 0
            elif kind == "total":
                counted = 1
            else:
                counted = int(label_value >= COUNTED_SHARE * label_total)
            partner = by_name.get(other, {})
            # Measure the distance of each coupling of at least 1% of the total, counted or left out later
            distance = None
            if kind == "coupling" and label_value >= COUNTED_SHARE * label_total and label_total > 0:
                if regions is None:
                    raise FlowError(f"{where}: no shapes to measure the distance of {master} to {other}")
                distance = plan_distance(regions[master], regions[other], dbu)
            rows.append({"window": window["id"], "size": window["size"], "region": window["region"],
                         "master": master, "master_net": by_name[master]["net"],
                         "master_layer": by_name[master]["main_layer"], "kind": kind, "other": other,
                         "other_net": partner.get("net", ""),
                         "other_layer": partner.get("main_layer", ""), "distance_um": distance,
                         "magic_fF": magic_value / FEMTO, "label_fF": label_value / FEMTO,
                         "label_step_fF": step_value / FEMTO, "error": error, "counted": counted})
    return rows


def rows_text(rows: list) -> str:
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(COLUMNS)
    for row in rows:
        error = "" if row["error"] is None else f"{row['error']:.6f}"
        distance = "" if row["distance_um"] is None else f"{row['distance_um']:.4f}"
        writer.writerow([row[key] for key in COLUMNS[:10]] + [distance]
                        + [f"{row[key]:.6f}" for key in ("magic_fF", "label_fF", "label_step_fF")]
                        + [error, row["counted"]])
    return buffer.getvalue()


def summarise(rows: list, budget: dict) -> dict:
    """Return the count, MAPE and MRSE of the counted totals and couplings, keyed by (kind, group, value),
    each with the label error budget of its size class, the largest of its classes where it has several."""
    summary = {}
    for kind in ("total", "coupling"):
        counted = [row for row in rows if row["kind"] == kind and row["counted"]]
        for group in GROUPS:
            key = {"all": None, "size": "size", "layer": "master_layer", "region": "region"}[group]
            values = ["all"] if key is None else sorted({row[key] for row in counted})
            for value in values:
                chosen = [row for row in counted if key is None or row[key] == value]
                if chosen:
                    count, mape, mrse = errors_summary([row["error"] for row in chosen])
                    sizes = sorted({row["size"] for row in chosen})
                    missing = [size for size in sizes if size not in budget]
                    if missing:
                        raise FlowError(f"the label error budget has no {missing[0]} class")
                    summary[(kind, group, value)] = {"count": count, "mape": mape, "mrse": mrse,
                                                     "budget": max(budget[size][kind] for size in sizes)}
    return summary


def summary_text(summary: dict) -> str:
    lines = ["kind,group,value,count,mape,mrse,label_budget"]
    for (kind, group, value), figures in summary.items():
        lines.append(f"{kind},{group},{value},{figures['count']},{figures['mape']:.6g},"
                     f"{figures['mrse']:.6g},{figures['budget']:.6g}")
    return "\n".join(lines) + "\n"


def truncation_misses(table: dict) -> set:
    """Return the (window, master, capacitance) of each coupling whose truncation error missed its quarter.

    A miss of a total is left in the counts: the class's budget carries it.
    """
    misses = set()
    for size, entry in table.items():
        for miss in entry.get("miss", []):
            try:
                if miss["capacitance"] != "total":
                    misses.add((miss["window"], miss["master"], miss["capacitance"]))
            except (KeyError, TypeError) as error:
                raise FlowError(f"a miss of the {size} class in the truncation table lacks {error}") from error
    return misses


def missing_results(run: Path, plan: dict, windows: list) -> tuple[list, dict]:
    """Return a line for each window that lacks its label or its Magic table, and the left-out records
    of the windows that the label step left out from their present inputs.

    A left-out record made from other inputs than the window's present ones is
    stale and counts as no label. A garbled record stops the step.
    """
    lines, left_out = [], {}
    for window in windows:
        label_file, record_file = run / "label" / f"{window['id']}.npz", left_out_path(run, window["id"])
        if record_file.is_file():
            record = read_left_out(record_file)
            if label_file.is_file():
                lines.append(f"window {window['id']} has both a label {label_file} and a left-out record "
                             f"{record_file}")
            elif record["inputs"] != label_digest(run, plan, window):
                lines.append(f"window {window['id']} has no label {label_file}, and its left-out record "
                             f"{record_file} is stale, made from other label inputs")
            else:
                left_out[window["id"]] = record
        elif not label_file.is_file():
            lines.append(f"window {window['id']} has no label {label_file}")
        magic_file = run / "magic" / f"{window['id']}.csv"
        if not magic_file.is_file():
            lines.append(f"window {window['id']} has no Magic table {magic_file}")
    return lines, left_out


def compare_run(run: Path, log=print, sizes=SIZES) -> dict:
    """Compare Magic with the labels of every window of the given size classes into RUN/compare.csv,
    RUN/report.md and RUN/histograms/."""
    from .report import offsets_path, read_offsets, write_report

    run = Path(run)
    plan = read_windows(run)
    windows = sorted((window for window in plan["windows"] if window["size"] in sizes),
                     key=lambda window: window["id"])
    others = len(plan["windows"]) - len(windows)
    if not windows:
        raise FlowError(f"{run / 'windows.json'} holds no window of the size classes {', '.join(sizes)}")
    sources = {"budget": budget_path(stack_path()), "truncation": truncation_path(stack_path()),
               "walls": walls_path(stack_path()), "offsets": offsets_path(stack_path())}
    budget = read_budget(sources["budget"])
    truncation = read_truncation(sources["truncation"])
    walls = read_walls(sources["walls"])
    misses = truncation_misses(truncation)
    offsets = read_offsets(sources["offsets"])

    # Stop before any work when a selected window lacks a result
    missing, left_out = missing_results(run, plan, windows)
    if missing:
        shown = "; ".join(missing[:10]) + (f"; and {len(missing) - 10} more" if len(missing) > 10 else "")
        raise FlowError(f"{shown}; run 'farad-window extract' and 'farad-window label' first, or compare only "
                        f"the size classes that are done")
    if others:
        log(f"{others} windows of other size classes left out")
    for window_id, record in left_out.items():
        log(f"{window_id}: left out by the label step, {left_out_line(record)}")

    # Compare each window, keeping each label's record and the version of Magic that made each table
    rows, compared, records, magic_versions = [], [], [], set()
    for window in windows:
        if window["id"] in left_out:
            continue
        label_path = run / "label" / f"{window['id']}.npz"
        manifest_path = run / "win" / f"{window['id']}.json"
        conductors, dbu = read_manifest(manifest_path)
        names = [conductor["name"] for conductor in conductors]
        magic = read_magic_table(run / "magic" / f"{window['id']}.csv", names)
        magic_versions.add(table_magic_version(run / "magic" / f"{window['id']}.csv"))
        label, record = read_label(label_path)
        records.append({**record, "window": window["id"], "masters": list(label.masters)})
        # Read the step only where there are masters, since label writes none for an empty window
        step = label
        if label.masters:
            try:
                step, _ = read_label(label_path, "step")
            except FlowError as error:
                raise FlowError(f"window {window['id']}: {error}; the report needs the step from G to G/2 "
                                f"of each label, so label the window again") from error
        regions = conductor_regions(conductors, dbu, manifest_path) if label.masters else None
        found = compare_window(window, conductors, magic, label, step, label_path, regions, dbu)
        for row in found:
            if row["counted"] and (row["window"], row["master"], row["other"]) in misses:
                row["counted"] = 0
                log(f"{window['id']}: {row['master']} to {row['other']} left out, its truncation error is over "
                    f"its quarter of the label limits")
        rows.extend(found)
        compared.append(window["id"])
        log(f"{window['id']}: {len(label.masters)} masters labelled, {len(found)} rows")

    # Write the rows, the summary and the report
    summary = summarise(rows, budget)
    write_atomic(run / "compare.csv", rows_text(rows))
    write_atomic(run / "compare_summary.csv", summary_text(summary))
    log(f"{len(compared)} windows compared, {len(rows)} rows"
        + (f", {len(left_out)} windows left out by the label step" if left_out else ""))
    if summary:
        log(f"{'kind':<9} {'group':<16} {'count':>6} {'MAPE %':>8} {'MRSE':>10} {'label budget %':>15}")
    for (kind, group, value), figures in summary.items():
        name = group if group == "all" else f"{group} {value}"
        log(f"{kind:<9} {name:<16} {figures['count']:>6} {figures['mape'] * 100:>8.3f} "
            f"{figures['mrse']:>10.3e} {figures['budget'] * 100:>15.3f}")
    absent = [{**left_out[window["id"]], "size": window["size"], "region": window["region"]}
              for window in windows if window["id"] in left_out]
    facts = {"magic": sorted(magic_versions), "labels": records}
    written = write_report(run, plan, [window for window in windows if window["id"] not in left_out], rows,
                           summary, budget, truncation, walls, offsets, sources, absent, facts)
    for path in written:
        log(f"wrote {path}")
    return {"summary": summary, "compared": compared, "left_out": list(left_out), "rows": len(rows),
            "report": written}

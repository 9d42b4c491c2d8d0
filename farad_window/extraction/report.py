"""Report of the compare step"""

import io
import math
import subprocess
from pathlib import Path

import numpy as np

from .. import FlowError
from ..runs import SIZES, read_sessions, read_toml, write_atomic
from .label import LABEL_VERSION, MARGINS
from .reference import errors_summary, walls_misses
from .stack import ROOT

PAPER = "CapBench: A Multi-PDK Dataset for Machine-Learning-Based Post-Layout Capacitance Extraction"
LAYERS = ("li1", "met1", "met2", "met3", "met4", "met5")
OFFSET_PAIRS = (("met1", "substrate"), ("met2", "substrate"), ("met3", "substrate"), ("met4", "substrate"),
                ("met5", "substrate"), ("met2", "met1"), ("met3", "met2"), ("met4", "met3"), ("met5", "met4"))
OFFSET_KEYS = ("upper", "lower", "magic_fF", "label_fF", "offset", "magic_area", "label_area", "closed_form_area",
               "area_offset", "magic_edge", "label_edge", "edge_offset", "open_edge", "open_edge_offset")
# Each offset and the two values it compares
OFFSET_RATIOS = {"offset": ("magic_fF", "label_fF"), "area_offset": ("magic_area", "label_area"),
                 "edge_offset": ("magic_edge", "label_edge"), "open_edge_offset": ("magic_edge", "open_edge")}
# Let a pair's offset differ from its own plate values by the rounding of the printed values
OFFSET_TOLERANCE = 1e-3
WORST_COUNT = 10
PNG_LIMIT = 100_000     # bytes per histogram
BINS = 30
# Bins of the plan-view distance between the two conductors of a coupling, upper bounds in um and
# closed above; the first holds conductors that touch or overlap in plan view
DISTANCE_BINS = (0.0, 0.2, 0.5, 1.0, 2.0, 5.0, math.inf)


def offsets_path(stack_file: Path) -> Path:
    return Path(stack_file).parent / "plate_offsets.toml"


def read_offsets(path: Path) -> list:
    """Return Magic against the solver on wide plates, one entry per layer pair in OFFSET_PAIRS order."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no plate offsets; run scripts/plate_offsets.py, since the report prints "
                        f"them beside Magic's error")
    table = read_toml(path, "plate offset table")
    unknown = sorted(set(table) - {"pair"})
    if unknown:
        raise FlowError(f"{path}: unknown key {unknown[0]}; the file holds [[pair]] tables only")
    pairs = table.get("pair")
    if not isinstance(pairs, list) or not pairs:
        raise FlowError(f"{path}: no [[pair]] table")

    # Check each pair's keys, values and offset
    found = {}
    for number, pair in enumerate(pairs, 1):
        where = f"{path}: pair {number}"
        if not isinstance(pair, dict):
            raise FlowError(f"{where} is not a table")
        missing = [key for key in OFFSET_KEYS if key not in pair]
        extra = sorted(set(pair) - set(OFFSET_KEYS))
        if missing or extra:
            raise FlowError(f"{where}: " + (f"no {missing[0]}" if missing else f"unknown key {extra[0]}"))
        upper, lower = pair["upper"], pair["lower"]
        if (upper, lower) not in OFFSET_PAIRS:
            raise FlowError(f"{where}: {upper!r} over {lower!r} is not one of the layer pairs")
        if (upper, lower) in found:
            raise FlowError(f"{where}: second pair of {upper} over {lower}")
        for key in OFFSET_KEYS[2:]:
            value = pair[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise FlowError(f"{where}: {key} must be a number, not {value!r}")
            if key not in OFFSET_RATIOS and not value > 0:
                raise FlowError(f"{where}: {key} must be above 0, not {value!r}")
        for key, (magic, label) in OFFSET_RATIOS.items():
            expected = (pair[magic] - pair[label]) / pair[label]
            if abs(pair[key] - expected) > OFFSET_TOLERANCE:
                raise FlowError(f"{where}: {key} {pair[key]} is not ({magic} - {label}) / {label} = {expected:.6f}")
        found[(upper, lower)] = {key: pair[key] for key in OFFSET_KEYS}
    absent = [pair for pair in OFFSET_PAIRS if pair not in found]
    if absent:
        raise FlowError(f"{path}: no pair of {absent[0][0]} over {absent[0][1]}")
    return [found[pair] for pair in OFFSET_PAIRS]


def ordered(values, order) -> list:
    """Return values in the given order, any others after them by name."""
    return sorted(set(values), key=lambda value: (order.index(value) if value in order else len(order), value))


def shown(path: Path) -> str:
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT.resolve()))
    except ValueError:
        return str(path)


def percent(share: float, digits: int = 2) -> str:
    return f"{share * 100:.{digits}f}"


def figure_cells(figures: dict | None) -> list:
    """Return the count, MAPE and MRSE cells of a group, all empty where it has nothing counted."""
    if figures is None:
        return ["", "", ""]
    return [str(figures["count"]), percent(figures["mape"]), f"{figures['mrse']:.3e}"]


def table_lines(header: list, rows: list, text_columns: int = 1) -> list:
    """Return a Markdown table, its first text_columns aligned left and the numbers right."""
    rule = ["---"] * text_columns + ["---:"] * (len(header) - text_columns)
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join(rule) + "|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def group_table(summary: dict, group: str, values: list, heading: str) -> list:
    """Return the MAPE and MRSE table of one grouping, a row per value."""
    header = [heading, "masters", "MAPE (%)", "MRSE", "couplings", "MAPE (%)", "MRSE"]
    rows = [[value] + figure_cells(summary.get(("total", group, value)))
            + figure_cells(summary.get(("coupling", group, value))) for value in values]
    return table_lines(header, rows)


def worst_masters(rows: list, count: int = WORST_COUNT) -> list:
    """Return the total rows of the masters with the largest |e|, ties in window and then conductor order."""
    totals = [row for row in rows if row["kind"] == "total" and row["error"] is not None]
    return sorted(totals, key=lambda row: (-abs(row["error"]), row["window"], row["master"]))[:count]


def error_bar_rows(summary: dict, sizes: list, budget: dict, truncation: dict, truncation_file: Path,
                   walls: dict, walls_file: Path) -> list:
    """Return a row per size class: Magic's MAPE beside the label budget, the truncation figures and the
    walls term, marked where it misses a quarter of its limit."""
    rows = []
    for size in sizes:
        if size not in budget:
            raise FlowError(f"the label error budget has no {size} class")
        entry = truncation.get(size)
        if MARGINS.get(size) is not None and entry is None:
            raise FlowError(f"{truncation_file}: no {size} class, whose windows are labelled on sub-domains")
        if size not in walls:
            raise FlowError(f"{walls_file}: no {size} class")
        misses = walls_misses(walls[size])
        row = [size]
        for kind in ("total", "coupling"):
            figures = summary.get((kind, "size", size))
            cut = "whole window" if MARGINS.get(size) is None else percent(entry[kind], 3)
            open_space = percent(walls[size][kind], 3) + (" (misses)" if kind in misses else "")
            row += ["" if figures is None else str(figures["count"]),
                    "" if figures is None else percent(figures["mape"]), percent(budget[size][kind], 3), cut,
                    open_space]
        rows.append(row)
    return rows


def left_out_rows(left_out: list) -> list:
    """Return a row per window that the label step left out, in window order."""
    rows = []
    for record in sorted(left_out, key=lambda record: record["window"]):
        unknowns = f"{'at least ' if record['at_least'] else ''}{record['unknowns']}"
        if record["reason"] == "unknown limit":
            bound = f"limit {record['limit']} unknowns"
        else:
            bound = f"needs {record['bytes']} B of {record['budget']} B"
        rows.append([record["window"], record["size"], record["region"], record["reason"], f"`{record['domain']}`",
                     unknowns, bound])
    return rows


def distance_bin(distance: float) -> str:
    """Return the name of the distance bin that holds a distance in um."""
    if not distance >= 0:
        raise FlowError(f"a distance must be at least 0, not {distance!r}")
    for lower, upper in zip((None,) + DISTANCE_BINS, DISTANCE_BINS):
        if distance <= upper:
            if lower is None:
                return "touching"
            return f"over {lower:g} µm" if math.isinf(upper) else f"{lower:g} to {upper:g} µm"
    raise FlowError(f"no distance bin holds {distance!r}")


def dropped_couplings(rows: list) -> dict:
    """Return, per (size class, distance bin), the counted couplings, those that Magic drops (it reports
    none, e = -100%) and the errors of those that it reports."""
    groups = {}
    for row in rows:
        if row["kind"] != "coupling" or not row["counted"]:
            continue
        if row["distance_um"] is None:
            raise FlowError(f"{row['window']}: coupling of {row['master']} to {row['other']} has no distance")
        group = groups.setdefault((row["size"], distance_bin(row["distance_um"])),
                                  {"counted": 0, "dropped": 0, "reported": []})
        group["counted"] += 1
        if row["magic_fF"] == 0.0:
            group["dropped"] += 1
        else:
            group["reported"].append(row["error"])
    return groups


def layer_rank(layer: str) -> tuple:
    """Return a layer's place from li1 up, other names after them in name order."""
    return (LAYERS.index(layer), layer) if layer in LAYERS else (len(LAYERS), layer)


def layer_pair_rows(rows: list) -> list:
    """Return a row per pair of main layers of the counted couplings, lower layer first: the couplings, the
    MAPE and MRSE of all of them, and how many Magic drops."""
    pairs = {}
    for row in rows:
        if row["kind"] == "coupling" and row["counted"]:
            pair = tuple(sorted((row["master_layer"], row["other_layer"]), key=layer_rank))
            pairs.setdefault(pair, []).append(row)
    table = []
    for pair in sorted(pairs, key=lambda pair: (layer_rank(pair[0]), layer_rank(pair[1]))):
        chosen = pairs[pair]
        count, mape, mrse = errors_summary([row["error"] for row in chosen])
        table.append([f"{pair[0]} to {pair[1]}", str(count), percent(mape), f"{mrse:.3e}",
                      str(sum(1 for row in chosen if row["magic_fF"] == 0.0))])
    return table


def dropped_rows(rows: list, sizes: list) -> list:
    """Return a row per size class and distance bin with counted couplings, then one per class over all
    distances: the couplings counted, those Magic drops, their share, and the MAPE of those it reports."""
    groups = dropped_couplings(rows)
    bins = [distance_bin(upper) for upper in DISTANCE_BINS[:-1]] + [distance_bin(math.inf)]
    table = []
    for size in sizes:
        chosen = [(name, groups[(size, name)]) for name in bins if (size, name) in groups]
        if not chosen:
            continue
        every = {"counted": sum(group["counted"] for _, group in chosen),
                 "dropped": sum(group["dropped"] for _, group in chosen),
                 "reported": [error for _, group in chosen for error in group["reported"]]}
        for name, group in chosen + [("all distances", every)]:
            mape = percent(errors_summary(group["reported"])[1]) if group["reported"] else ""
            table.append([size, name, str(group["counted"]), str(group["dropped"]),
                          percent(group["dropped"] / group["counted"], 1), str(len(group["reported"])), mape])
    return table


def concurrent_peak(records: list) -> tuple[float, list]:
    """Return the largest sum of the peak memory (MiB) of label windows that ran at once, and those windows.

    Each record gives a window's start and end time in seconds and its peak. The
    sum is taken at each start, over the windows whose run holds that moment.
    """
    timed = [record for record in records if record.get("started") is not None]
    best, windows = 0.0, []
    for record in timed:
        moment = record["started"]
        running = [other for other in timed if other["started"] <= moment < other["ended"]]
        total = sum(other["peak_mb"] for other in running)
        if total > best:
            best, windows = total, sorted(other["window"] for other in running)
    return best, windows


def run_lines(plan: dict, run: Path, facts: dict) -> list:
    """Return the lines that name what made the run: study file and seed, tools and versions, wall time and
    memory, each said plainly where it was not recorded."""
    sessions = read_sessions(run)
    files = sorted({session["study_file"] for session in sessions})
    lines = [f"- Study: `{plan.get('study', 'unknown')}`, seed {plan.get('seed', 'not recorded')}"
             + (f", from `{'`, `'.join(files)}`." if files else
                "; its study file is not recorded, because no step ran under the study command.")]

    # Name the tools and their versions
    labels = [record for record in facts.get("labels", []) if record.get("masters")]
    engines = sorted({(record["versions"]["petsc"], record["versions"]["hypre"]) for record in labels
                      if record.get("versions")})
    unversioned = sum(1 for record in labels if not record.get("versions"))
    magic = facts.get("magic") or []
    tools = [f"Magic {', '.join(magic)} (from each window's Magic table)" if magic else
             "Magic's version is not recorded",
             f"KLayout {plan['klayout']} (from windows.json, written by plan)" if plan.get("klayout") else
             "KLayout's version is not recorded in windows.json"]
    tools += [f"PETSc {petsc} with hypre {hypre} (from the records of the labels' solves)" for petsc, hypre in engines]
    if unversioned:
        tools.append(f"PETSc's and hypre's versions are not recorded for {unversioned} labelled windows")
    lines.append("- Tools: " + "; ".join(tools) + f"; labels of LABEL_VERSION {LABEL_VERSION}.")

    # Give the wall time of the steps and the label step's memory
    if sessions:
        steps = {}
        for session in sessions:
            for step in session["steps"]:
                steps[step["step"]] = steps.get(step["step"], 0.0) + step["seconds"]
        lines.append(f"- Wall time: {sum(steps.values()):.0f} s over {len(sessions)} session"
                     f"{'s' if len(sessions) > 1 else ''} of the study command ("
                     + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in steps.items())
                     + "; neither the compare step that wrote this report nor a step that was stopped is "
                       "counted).")
    else:
        lines.append("- Wall time: not recorded, because no step ran under the study command.")
    peaks = [record for record in labels if record.get("peak_mb") is not None]
    if peaks:
        largest = max(peaks, key=lambda record: (record["peak_mb"], record["window"]))
        together, windows = concurrent_peak(peaks)
        untimed = sum(1 for record in peaks if record.get("started") is None)
        lines.append(f"- Memory: the largest peak of one window's label was {largest['peak_mb']:.0f} MiB "
                     f"(`{largest['window']}`, {largest.get('ranks', 1)} ranks, the sum of its ranks' and its "
                     f"worker's resident peaks); the largest sum of the peaks of windows labelled at once was "
                     + (f"{together:.0f} MiB ({', '.join(f'`{window}`' for window in windows)})"
                        if windows else "not known")
                     + (f", {untimed} windows having no start and end time" if untimed else "") + ".")
    else:
        lines.append("- Memory: no label records a peak.")
    return lines


def project_commit(root: Path = ROOT) -> str | None:
    """Return the project's commit, noting uncommitted changes, or None where git cannot tell."""
    try:
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "HEAD"], capture_output=True, text=True,
                              timeout=30)
        if head.returncode != 0:
            return None
        status = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no"],
                                capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired):
        return None
    commit = head.stdout.strip()
    if status.returncode == 0 and status.stdout.strip():
        commit += " with uncommitted changes"
    return commit


def report_text(run: Path, plan: dict, windows: list, rows: list, summary: dict, budget: dict,
                truncation: dict, walls: dict, offsets: list, sources: dict, histograms: list,
                left_out: list = (), facts: dict | None = None) -> str:
    sizes = ordered((window["size"] for window in windows), SIZES)
    regions = ordered((window["region"] for window in windows), ())
    layers = ordered((row["master_layer"] for row in rows if row["kind"] == "total"), LAYERS)
    masters = sum(1 for row in rows if row["kind"] == "total")
    lines = ["# Magic against the field solver", "",
             "The compare step of farad-window (`farad-window compare`, `farad_window/extraction/report.py`) "
             "wrote this file from the run folder named under Run.", "",
             "This report compares Magic's capacitance extraction of each window with the field solver's label of "
             "the same geometry. The relative error of a capacitance is e = (C_Magic − C_label) / C_label, so a "
             "negative e means that Magic reads low. Every value behind the tables is in `compare.csv`, one row "
             "per capacitance, where `label_step_fF` is the step of the label from G to G/2 and serves as its own "
             "error estimate.", ""]

    # Tabulate MAPE and MRSE by group
    lines += ["## MAPE and MRSE", "",
              f"MAPE and MRSE are defined as in the CapBench paper ({PAPER}, section 4.1, equation 4), with the "
              "label as the reference: MAPE is the mean of |e| and MRSE the mean of e². Every master's total is "
              "counted. A coupling is counted where its label is at least 1% of the master's total and the "
              "truncation table does not list it as a miss. A cell with no master or coupling in it is left "
              "empty.", ""]
    total, coupling = summary.get(("total", "all", "all")), summary.get(("coupling", "all", "all"))
    if total:
        lines += [f"Over all {total['count']} masters, MAPE of the totals is {percent(total['mape'])}% and MRSE "
                  f"{total['mrse']:.3e}."
                  + (f" Over {coupling['count']} couplings, MAPE is {percent(coupling['mape'])}% and MRSE "
                     f"{coupling['mrse']:.3e}." if coupling else " No coupling is counted."), ""]
    else:
        lines += ["No master was compared.", ""]
    for group, values, heading, title in (("size", sizes, "size class", "By size class"),
                                          ("layer", layers, "main layer", "By main layer of the master"),
                                          ("region", regions, "region", "By region")):
        lines += [f"### {title}", ""] + group_table(summary, group, values, heading) + [""]
    pairs = layer_pair_rows(rows)
    if pairs:
        lines += ["### By the main layers of a coupling's two conductors", "",
                  "Each counted coupling once per master that it belongs to, by the main layer of the master and "
                  "of the other conductor, lower layer first; the last column counts those that Magic drops (see "
                  "Couplings Magic drops).", ""]
        lines += table_lines(["layers", "couplings", "MAPE (%)", "MRSE", "Magic drops"], pairs) + [""]
    lines += ["Histograms of e are in `histograms/`, with the totals in the upper panel and the counted "
              "couplings in the lower one: " + ", ".join(f"`{name}`" for name in histograms) + ".", ""]

    # List the windows that the label step left out
    lines += ["## Windows left out", ""]
    if left_out:
        lines += [f"The label step left out {len(left_out)} windows, because the largest G/2 domain of each lay "
                  "over its class's unknown limit or needed more memory than the study's budget. They have no "
                  "label, so they are neither compared nor counted above. Unknowns given as at least a count are "
                  "the quick lower bound that refused the domain.", ""]
        lines += table_lines(["window", "size class", "region", "reason", "largest domain", "G/2 unknowns",
                              "limit or need"], left_out_rows(left_out), 5) + [""]
    else:
        lines += ["No window was left out by the label step.", ""]

    # Count the couplings that Magic drops by class and distance
    lines += ["## Couplings Magic drops", "",
              "A counted coupling that Magic does not report at all has e = −100%. The MAPE tables above count "
              "such a coupling like any other; this table counts them apart, by size class and by the least "
              "distance in plan view between any shape of the master and any shape of the other conductor, on "
              "any layers (touching: they touch or overlap in plan view, such as a wire over a plate). The MAPE "
              "here is over the couplings that Magic reports, without those it drops.", ""]
    dropped = dropped_rows(rows, sizes)
    if dropped:
        lines += table_lines(["size class", "distance", "couplings", "Magic drops", "dropped (%)",
                              "Magic reports", "MAPE of reported (%)"], dropped, 2) + [""]
    else:
        lines += ["No coupling is counted.", ""]

    # List the coefficient offsets
    lines += ["## Coefficient offsets", "",
              "Magic's plate coefficients come from the foundry's PEX models, not from the solver's stack, so part "
              "of the error above is an offset of the coefficients and not of the geometry. The table gives Magic "
              "against the solver on straight strips of each layer pair, split into an area part per square "
              "micron and an edge part per micron of edge, from "
              f"`{shown(sources['offsets'])}`. The solver's area part is the plate's closed form, so the area offset "
              "is the offset of Magic's area coefficient alone. The edge part depends on the domain: the first "
              "solver value is taken in the labels' open domain (cells growing to walls 40 µm beside the plates and "
              "above the highest metal), the second with the walls twice as far. The plate columns add both parts for a "
              "20 µm square plate that fills a window, corners left out. A negative offset means that Magic reads low.",
              ""]
    lines += table_lines(["upper plate", "lower plate", "area, Magic / solver (aF/µm²)", "area offset (%)",
                          "edge, Magic / label / walls twice as far (aF/µm)", "edge offset, label / twice as far (%)",
                          "plate, Magic / label (fF)", "plate offset (%)"],
                         [[pair["upper"], pair["lower"], f"{pair['magic_area']:.3f} / {pair['label_area']:.3f}",
                           f"{pair['area_offset'] * 100:+.2f}",
                           f"{pair['magic_edge']:.2f} / {pair['label_edge']:.2f} / {pair['open_edge']:.2f}",
                           f"{pair['edge_offset'] * 100:+.1f} / {pair['open_edge_offset'] * 100:+.1f}",
                           f"{pair['magic_fF']:.3f} / {pair['label_fF']:.3f}", f"{pair['offset'] * 100:+.2f}"]
                          for pair in offsets], 2) + [""]

    # List the worst masters
    worst = worst_masters(rows)
    lines += ["## Worst masters", "",
              f"The {len(worst)} masters with the largest |e| of the total, of {masters} compared, with equal "
              "errors in order of window and conductor:", ""]
    lines += table_lines(["window", "conductor", "net", "main layer", "Magic (fF)", "label (fF)", "e (%)"],
                         [[row["window"], row["master"], row["master_net"], row["master_layer"],
                           f"{row['magic_fF']:.4f}", f"{row['label_fF']:.4f}", f"{row['error'] * 100:+.2f}"]
                          for row in worst], 4) + [""]

    # Set the label budget beside Magic's error
    lines += ["## Error bar of the labels", "",
              "Each label carries an error budget per size class, the sum of the worst cases of the "
              "extrapolation, the far spacing, the truncation, the snapping and the walls that were measured for "
              f"the class (`{shown(sources['budget'])}`). The truncation columns give the largest change of a total "
              "and of a coupling of at least 1% between a sub-domain and a wider domain, as measured in "
              f"`{shown(sources['truncation'])}`, the misses included; a coupling that misses its quarter of the "
              "limits is left out of the counts, so the budget carries the largest change of those that hold. The walls columns give the largest change when the open domain's "
              f"walls move twice as far, as measured in `{shown(sources['walls'])}`, marked where it misses a "
              "quarter of the label-accuracy limits. Both are already part of the budget. A class whose windows "
              "are solved whole has no truncation. Where Magic's MAPE lies well above the budget, the error is "
              "Magic's. Within the budget, Magic cannot be told from the label.", ""]
    lines += table_lines(["size class", "masters", "Magic MAPE (%)", "label budget (%)", "truncation (%)",
                          "walls (%)", "couplings", "Magic MAPE (%)", "label budget (%)", "truncation (%)",
                          "walls (%)"],
                         error_bar_rows(summary, sizes, budget, truncation, sources["truncation"], walls,
                                        sources["walls"])) + [""]

    # Quote the CapBench paper's figures
    lines += ["## Context", "",
              f"The CapBench paper ({PAPER}, section 3.4) checked its RWCap labels against a commercial "
              "finite-element field solver on 2,295 small windows of routed standard-cell designs. RWCap's mean "
              "error was below 1% on totals and about 2% on couplings in each of its three kits, and 0.41% on "
              "totals and 1.71% on couplings on its 423 Sky130HD windows. OpenRCX with the default rule decks of "
              "OpenROAD showed mean relative errors of the totals close to 20% on the Sky130HD nets of the same "
              "small windows. Those figures come from other layouts, tools and references, so take them as a "
              "scale for Magic's error and not as a limit.", ""]

    # Name the run, what made it and the commit
    commit = project_commit()
    lines += ["## Run", ""] + run_lines(plan, run, facts or {}) + [""]
    lines += [
              f"Run `{Path(run).name}` of study `{plan.get('study', 'unknown')}` compared {masters} masters in "
              f"{len(windows)} windows of the size classes {', '.join(sizes) or 'none'}"
              + (f", and left out {len(left_out)} windows that the label step could not hold. " if left_out
                 else ". ")
              + (f"The project was at commit `{commit}`." if commit else
                 "The project's commit was not known, because git could not tell it."), ""]
    return "\n".join(lines)


def check_png(path: Path, limit: int = PNG_LIMIT) -> None:
    size = Path(path).stat().st_size
    if size > limit:
        raise FlowError(f"{path} is {size} bytes, over the {limit}-byte limit of a histogram")


def histogram(path: Path, title: str, totals: list, couplings: list) -> None:
    """Write a PNG of e with the totals and the couplings in two panels."""
    if not totals and not couplings:
        raise FlowError(f"no total and no coupling of {title} to plot in {path}")
    try:
        from matplotlib.backends.backend_agg import FigureCanvasAgg
        from matplotlib.figure import Figure
        from matplotlib.ticker import MaxNLocator
    except ImportError as error:
        raise FlowError(f"cannot draw {path}: {error}; run scripts/setup.sh") from error

    # Draw each panel on bins of its own, since a coupling that one tool misses lies at -100%
    figure = Figure(figsize=(6, 4.5), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.subplots(2, 1)
    for axis, name, errors, color in ((axes[0], "totals", totals, "tab:blue"),
                                      (axes[1], "couplings of at least 1% of the total", couplings, "tab:orange")):
        if errors:
            axis.hist(np.array(errors) * 100, bins=BINS, color=color)
            axis.set_xlabel("e = (C_Magic - C_label) / C_label (%)", fontsize=8)
            axis.axvline(0.0, color="black", linewidth=0.8)
            axis.yaxis.set_major_locator(MaxNLocator(integer=True))
        else:
            axis.text(0.5, 0.5, "none", transform=axis.transAxes, ha="center", va="center")
            axis.set_xticks([])
            axis.set_yticks([])
        axis.set_ylabel("count")
        axis.set_title(f"{name} ({len(errors)})", fontsize=9)
    figure.suptitle(f"Magic against the labels, {title}", fontsize=10)
    figure.tight_layout()

    # Write the file and hold it to the size limit
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", metadata={"Software": None})
    write_atomic(path, buffer.getvalue())
    check_png(path)


def write_histograms(folder: Path, rows: list, sizes: list) -> list:
    """Write a histogram per master main layer and per size class; return the file names."""
    folder.mkdir(exist_ok=True)
    for old in folder.glob("*.png"):
        old.unlink()
    counted = [row for row in rows if row["counted"]]
    layers = ordered((row["master_layer"] for row in rows if row["kind"] == "total"), LAYERS)
    names = []
    for key, values, prefix, what in (("master_layer", layers, "layer", "main layer"),
                                      ("size", sizes, "size", "size class")):
        for value in values:
            chosen = [row for row in counted if row[key] == value]
            name = f"{prefix}_{value}.png"
            histogram(folder / name, f"{what} {value}", [row["error"] for row in chosen if row["kind"] == "total"],
                      [row["error"] for row in chosen if row["kind"] == "coupling"])
            names.append(name)
    return names


def write_report(run: Path, plan: dict, windows: list, rows: list, summary: dict, budget: dict,
                 truncation: dict, walls: dict, offsets: list, sources: dict, left_out: list = (),
                 facts: dict | None = None) -> list:
    """Write RUN/report.md and RUN/histograms/ for the windows compared and those left out; return the
    paths written."""
    run = Path(run)
    (run / "report.md").unlink(missing_ok=True)
    sizes = ordered((window["size"] for window in windows), SIZES)
    histograms = write_histograms(run / "histograms", rows, sizes)
    text = report_text(run, plan, windows, rows, summary, budget, truncation, walls, offsets, sources,
                       [f"histograms/{name}" for name in histograms], left_out, facts)
    write_atomic(run / "report.md", text)
    return [run / "report.md"] + [run / "histograms" / name for name in histograms]

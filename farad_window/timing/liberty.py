"""Liberty writer"""

from pathlib import Path
from statistics import fmean

from .. import FlowError, __version__
from .cells import CORNERS, DRIVERS

TABLE_ORDER = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
WELL_VOLTAGES = {"nwell": "VDD", "pwell": "VSS"}


def library_name(corner, cell_set=DRIVERS):
    return f"{cell_set.library}_{corner}"


def number(value):
    return f"{value:.6g}"


def ns(seconds):
    return number(seconds * 1e9)


def pf(farads):
    return number(farads * 1e12)


def pin_caps(job, pin):
    """Mean rise and fall charge-over-swing capacitance of an input over the grid, in farads."""
    arcs = [k for k, arc in enumerate(job.cell.arcs) if arc.related == pin]
    if not arcs:
        raise FlowError(f"{job.cell.name}: input {pin} has no arc to measure its capacitance on")
    grid = [(s, l) for s in job.slews for l in job.loads]
    rise = fmean(job.results[point][k]["cap_rise"] for point in grid for k in arcs)
    fall = fmean(job.results[point][k]["cap_fall"] for point in grid for k in arcs)
    return rise, fall


def table_lines(job, k, table, indent):
    slews, loads = job.slews, job.loads
    rows = [", ".join(ns(job.results[(s, l)][k][table]) for l in loads) for s in slews]
    pad = " " * indent
    lines = [f"{pad}{table} ({template_name(job)}) {{",
             f'{pad}  index_1 ("{", ".join(number(s) for s in slews)}");',
             f'{pad}  index_2 ("{", ".join(number(l) for l in loads)}");',
             f"{pad}  values ( \\"]
    lines += [f'{pad}    "{row}"{", " if n < len(rows) - 1 else ""}\\' for n, row in enumerate(rows)]
    lines[-1] = lines[-1][:-1].rstrip()
    lines.append(f"{pad}  );")
    lines.append(f"{pad}}}")
    return lines


def cell_lines(job, area):
    cell = job.cell
    lines = [f"  cell ({cell.name}) {{",
             f"    area : {number(area)};",
             f"    pg_pin ({cell.power}) {{ pg_type : primary_power; voltage_name : VDD; }}",
             f"    pg_pin ({cell.ground}) {{ pg_type : primary_ground; voltage_name : VSS; }}"]
    for pin, well in cell.wells.items():
        lines.append(f"    pg_pin ({pin}) {{ pg_type : {well}; voltage_name : {WELL_VOLTAGES[well]}; }}")
    for pin in cell.inputs:
        rise, fall = pin_caps(job, pin)
        lines += [f"    pin ({pin}) {{",
                  "      direction : input;",
                  f"      related_power_pin : {cell.power};",
                  f"      related_ground_pin : {cell.ground};",
                  f"      capacitance : {pf(0.5 * (rise + fall))};",
                  f"      rise_capacitance : {pf(rise)};",
                  f"      fall_capacitance : {pf(fall)};",
                  "    }"]
    for pin, function in cell.outputs.items():
        lines += [f"    pin ({pin}) {{",
                  "      direction : output;",
                  f'      function : "{function}";',
                  f"      related_power_pin : {cell.power};",
                  f"      related_ground_pin : {cell.ground};",
                  f"      max_capacitance : {number(max(job.loads))};"]
        for k, arc in enumerate(cell.arcs):
            if arc.pin != pin:
                continue
            lines += ["      timing () {",
                      f'        related_pin : "{arc.related}";',
                      f"        timing_sense : {arc.sense};",
                      "        timing_type : combinational;"]
            for table in TABLE_ORDER:
                lines += table_lines(job, k, table, 8)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def load_lines(job, area):
    """A load cell: input pins with their capacitance, and no function or timing."""
    cell = job.cell
    lines = [f"  cell ({cell.name}) {{",
             f"    area : {number(area)};",
             f"    pg_pin ({cell.power}) {{ pg_type : primary_power; voltage_name : VDD; }}",
             f"    pg_pin ({cell.ground}) {{ pg_type : primary_ground; voltage_name : VSS; }}"]
    taken = job.taken()
    for pin in cell.pins:
        rise, fall = taken[pin]["rise"], taken[pin]["fall"]
        lines += [f"    pin ({pin}) {{",
                  "      direction : input;",
                  f"      related_power_pin : {cell.power};",
                  f"      related_ground_pin : {cell.ground};",
                  f"      capacitance : {pf(0.5 * (rise + fall))};",
                  f"      rise_capacitance : {pf(rise)};",
                  f"      fall_capacitance : {pf(fall)};",
                  "    }"]
    lines.append("  }")
    return lines


def template_name(job):
    return f"delay_{job.cell.name}"


def templates(jobs):
    """One template per cell, carrying the cell's index; ABC's reader needs the index there."""
    lines = []
    for job in sorted(jobs, key=lambda job: job.cell.name):
        lines += [f"  lu_table_template ({template_name(job)}) {{",
                  "    variable_1 : input_net_transition;",
                  "    variable_2 : total_output_net_capacitance;",
                  f'    index_1 ("{", ".join(number(s) for s in job.slews)}");',
                  f'    index_2 ("{", ".join(number(l) for l in job.loads)}");',
                  "  }"]
    return lines


def library_text(corner, jobs, areas, cell_set=DRIVERS, loads=()):
    """Return one corner's library for the given finished jobs and measured load cells."""
    conditions = CORNERS[corner]
    vdd, temp = conditions["vdd"], conditions["temp"]
    name = library_name(corner, cell_set)
    condition = f"{corner}_{vdd:.2f}V_{temp:g}C".replace(".", "p").replace("-", "m")
    lines = [
        f"/* {name}: {cell_set.title},",
        f"   process {conditions['process']}, {vdd:.2f} V, {temp:g} C.",
        f"   Generated by farad-window characterise {__version__} (farad_window.liberty)",
        "   from ngspice runs on the kit's combined device models. Do not edit. */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  technology (cmos);",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1mA";',
        "  capacitive_load_unit (1, pf);",
        '  pulling_resistance_unit : "1kohm";',
        '  leakage_power_unit : "1nW";',
    ]
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : 50;",
                  f"  output_threshold_pct_{edge} : 50;",
                  f"  slew_lower_threshold_pct_{edge} : 20;",
                  f"  slew_upper_threshold_pct_{edge} : 80;"]
    lines += [
        "  slew_derate_from_library : 1;",
        "  nom_process : 1;",
        f"  nom_voltage : {vdd:g};",
        f"  nom_temperature : {temp:g};",
        f"  voltage_map (VDD, {vdd:g});",
        "  voltage_map (VSS, 0);",
        f"  operating_conditions ({condition}) {{",
        "    process : 1;",
        f"    voltage : {vdd:g};",
        f"    temperature : {temp:g};",
        "  }",
        f"  default_operating_conditions : {condition};",
    ]
    lines += templates(jobs)
    for job in sorted(jobs, key=lambda job: job.cell.name):
        lines += cell_lines(job, areas[job.cell.name])
    for job in sorted(loads, key=lambda job: job.cell.name):
        lines += load_lines(job, areas[job.cell.name])
    lines.append("}")
    return "\n".join(lines) + "\n"


def write_library(folder: Path, corner, jobs, areas, cell_set=DRIVERS, loads=()) -> Path:
    path = folder / f"{library_name(corner, cell_set)}.lib"
    path.write_text(library_text(corner, jobs, areas, cell_set, loads))
    return path

"""Delay and slew of the driver libraries, schematic netlists against extracted ones"""

import argparse
import re
import sys
from pathlib import Path

from farad_window import FlowError
from farad_window.timing.tables import interpolate

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SLEW_NS = 0.1
WORDLINE_PF = 0.1391    # 107.1 fF of word-line wire and 64 bit-cell pins of 0.5 fF
CELL = re.compile(r"^\s*cell \((\w+)\) \{")
PIN = re.compile(r"^\s*pin \((\w+)\) \{")
RELATED = re.compile(r'^\s*related_pin : "(\w+)";')
TABLE = re.compile(r"^\s*(" + "|".join(TABLES) + r") \(\w+\) \{")
CAPACITANCE = re.compile(r"^\s*capacitance : ([0-9.eE+-]+);")
LIST = re.compile(r'"([^"]*)"')


def numbers(text: str, where: str) -> list:
    try:
        return [float(value) for value in text.split(",")]
    except ValueError:
        raise FlowError(f"{where}: cannot read the numbers {text!r}") from None


def read_library(path: Path) -> dict:
    """Return {cell: {"pins": {pin: capacitance}, "arcs": {related pin: {table: (index_1, index_2, values)}}}}
    from a Liberty file that farad-window characterise wrote."""
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    cells, cell, pin, related, table, lines = {}, None, None, None, None, path.read_text().splitlines()
    number = 0
    while number < len(lines):
        line, where = lines[number], f"{path}:{number + 1}"
        if CELL.match(line):
            cell = cells.setdefault(CELL.match(line).group(1), {"pins": {}, "arcs": {}})
        elif PIN.match(line) and cell is not None:
            pin = PIN.match(line).group(1)
        elif CAPACITANCE.match(line) and cell is not None and pin is not None:
            cell["pins"][pin] = float(CAPACITANCE.match(line).group(1))
        elif RELATED.match(line) and cell is not None:
            related = cell["arcs"].setdefault(RELATED.match(line).group(1), {})
        elif TABLE.match(line) and related is not None:
            table = TABLE.match(line).group(1)
            # Read index_1, index_2 and the rows of values up to the group's end
            block = []
            while "}" not in lines[number]:
                number += 1
                block.append(lines[number])
            text = " ".join(block)
            first = re.search(r"index_1 \(([^)]*)\)", text)
            second = re.search(r"index_2 \(([^)]*)\)", text)
            rows = re.search(r"values \((.*)\)", text)
            if not (first and second and rows):
                raise FlowError(f"{where}: table {table} lacks index_1, index_2 or values")
            index_1 = numbers(LIST.search(first.group(1)).group(1), where)
            index_2 = numbers(LIST.search(second.group(1)).group(1), where)
            values = [numbers(row, where) for row in LIST.findall(rows.group(1))]
            related[table] = (index_1, index_2, values)
        number += 1
    if not cells:
        raise FlowError(f"{path} holds no cell")
    return cells


def load_points(cell: str, library: dict) -> list:
    """Return the lightest load, the cell's load in the macro and the heaviest load, in pF."""
    index = next(iter(library[cell]["arcs"].values()))["cell_rise"][1]
    if cell == "openram_dp_nand2_dec":
        macro = library["pinv_dec_0"]["pins"]["A"]
        name = f"pinv_dec_0 input {macro:.4f}"
    else:
        macro, name = WORDLINE_PF, f"word line {WORDLINE_PF}"
    return [(f"lightest {index[0]:g}", index[0]), (name, macro), (f"heaviest {index[-1]:g}", index[-1])]


def changes(schematic: dict, extracted: dict, slew: float = SLEW_NS) -> list:
    """Return a row per cell, corner-free, load point and table: the schematic's value, the extracted one and
    the change, for the arc from each cell's first input."""
    rows = []
    for cell in extracted:
        if cell not in schematic:
            raise FlowError(f"cell {cell} is in the extracted library only")
        pin = sorted(extracted[cell]["arcs"])[0]
        for label, load in load_points(cell, extracted):
            for table in TABLES:
                before = interpolate(*schematic[cell]["arcs"][pin][table][:2], schematic[cell]["arcs"][pin][table][2],
                                     slew, load)
                after = interpolate(*extracted[cell]["arcs"][pin][table][:2], extracted[cell]["arcs"][pin][table][2],
                                    slew, load)
                rows.append((cell, pin, label, table, before, after, (after - before) / before))
    return rows


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematic", type=Path, help="folder of sram_drivers_CORNER.lib from schematic netlists")
    parser.add_argument("extracted", type=Path, help="folder of sram_drivers_CORNER.lib from extracted netlists")
    parser.add_argument("--corner", action="append", help="corners (default tt, ss and ff)")
    args = parser.parse_args(argv)
    try:
        print(f"| cell | corner | load (pF) | delay rise, schematic / extracted (ps) | change | delay fall (ps) | "
              f"change | slew rise (ps) | change | slew fall (ps) | change |")
        print("|---|---|---|---|---|---|---|---|---|---|---|")
        for corner in args.corner or ("tt", "ss", "ff"):
            rows = changes(read_library(args.schematic / f"sram_drivers_{corner}.lib"),
                           read_library(args.extracted / f"sram_drivers_{corner}.lib"))
            for number in range(0, len(rows), len(TABLES)):
                group = rows[number:number + len(TABLES)]
                cells = [f"{before * 1e3:.1f} / {after * 1e3:.1f} | {change * 100:+.1f}%"
                         for *_, before, after, change in group]
                print(f"| {group[0][0]} ({group[0][1]}) | {corner} | {group[0][2]} | " + " | ".join(cells) + " |")
    except FlowError as error:
        print(f"netlist_change: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

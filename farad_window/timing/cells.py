"""Driver cells of the macro"""

from dataclasses import dataclass


@dataclass(frozen=True)
class Arc:
    related: str          # input pin
    pin: str              # output pin
    sense: str            # positive_unate or negative_unate
    side: dict            # other inputs, held at "vdd" or "0"


@dataclass(frozen=True)
class Cell:
    name: str
    subckt: str           # subcircuit name in its source file
    source: str           # "macro" or the leaf cell folder under sky130_fd_bd_sram/cells
    layout: str           # cell name in the macro GDS, for the area
    inputs: tuple
    outputs: dict         # pin -> Liberty function
    power: str
    ground: str
    arcs: tuple
    loads_pf: tuple       # initial output load index
    slews_ns: tuple       # initial input transition index


MACRO_PREFIX = "sky130_sram_1kbyte_1rw1r_32x256_8_"

# Index values: the loads reach past a word line (about 107 fF of wire and
# 64 bit-cell gates) for the two cells that drive one, and past the last
# stage's input for the NAND. Slews cover the decoder outputs and wl_en.
SLEWS = (0.005, 0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.5)
WORDLINE_LOADS = (0.0005, 0.01, 0.03, 0.07, 0.15, 0.3, 0.5)
NAND_LOADS = (0.0005, 0.004, 0.01, 0.02, 0.04, 0.07, 0.1)

CELLS = {
    "pinv_dec_0": Cell(
        name="pinv_dec_0", subckt="pinv_dec_0", source="macro",
        layout=MACRO_PREFIX + "pinv_dec_0",
        inputs=("A",), outputs={"Z": "!A"}, power="vdd", ground="gnd",
        arcs=(Arc("A", "Z", "negative_unate", {}),),
        loads_pf=WORDLINE_LOADS, slews_ns=SLEWS),
    "openram_dp_nand2_dec": Cell(
        name="openram_dp_nand2_dec", subckt="sky130_fd_bd_sram__openram_dp_nand2_dec",
        source="macro",
        layout="sky130_fd_bd_sram__openram_dp_nand2_dec",
        inputs=("A", "B"), outputs={"Z": "!(A&B)"}, power="VDD", ground="GND",
        arcs=(Arc("A", "Z", "negative_unate", {"B": "vdd"}),
              Arc("B", "Z", "negative_unate", {"A": "vdd"})),
        loads_pf=NAND_LOADS, slews_ns=SLEWS),
    "wordline_driver": Cell(
        name="wordline_driver", subckt="wordline_driver", source="macro",
        layout=MACRO_PREFIX + "wordline_driver",
        inputs=("A", "B"), outputs={"Z": "(A&B)"}, power="vdd", ground="gnd",
        arcs=(Arc("A", "Z", "positive_unate", {"B": "vdd"}),
              Arc("B", "Z", "positive_unate", {"A": "vdd"})),
        loads_pf=WORDLINE_LOADS, slews_ns=SLEWS),
}

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.80, "temp": 25.0},
    "ss": {"process": "ss", "vdd": 1.60, "temp": 100.0},
    "ff": {"process": "ff", "vdd": 1.95, "temp": -40.0},
}


def pick_cells(names):
    """Return the cells asked for, all by default; stop on an unknown name."""
    from .. import FlowError
    if not names:
        return list(CELLS.values())
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        raise FlowError(f"unknown cell {', '.join(unknown)}; known: {', '.join(CELLS)}")
    return [CELLS[name] for name in names]


def pick_corners(names):
    """Return the corners asked for, all by default; stop on an unknown name."""
    from .. import FlowError
    if not names:
        return list(CORNERS)
    unknown = [name for name in names if name not in CORNERS]
    if unknown:
        raise FlowError(f"unknown corner {', '.join(unknown)}; known: {', '.join(CORNERS)}")
    return list(names)

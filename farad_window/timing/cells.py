"""Driver and load cells of the macro"""

from dataclasses import dataclass, field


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
    source: str           # "macro", or the kit library whose LEF gives the area
    layout: str           # cell name in the macro GDS or the LEF, for the area
    inputs: tuple
    outputs: dict         # pin -> Liberty function
    power: str
    ground: str
    arcs: tuple
    loads_pf: tuple       # initial output load index
    slews_ns: tuple       # initial input transition index
    wells: dict = field(default_factory=dict)   # body pin -> "nwell" or "pwell"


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


@dataclass(frozen=True)
class LoadCell:
    name: str
    subckt: str           # subcircuit name in the macro's SPICE
    layout: str           # cell name in the macro GDS
    pins: tuple           # input pins, in the schematic's order
    word_lines: tuple     # pins on the cell's gates; the others lie on its diffusion
    power: str
    ground: str
    storage: dict         # internal net -> (gate pin, diffusion pin) of the device that reaches it
    states: dict          # stored state -> internal net held at vdd
    source: str = "macro"

    @property
    def inputs(self):
        return self.pins


# The bit cell as the load at the end of the word and bit lines
LOADS = {
    "bitcell_load": LoadCell(
        name="bitcell_load", subckt="sky130_fd_bd_sram__openram_dp_cell",
        layout="sky130_fd_bd_sram__openram_dp_cell",
        pins=("bl0", "br0", "bl1", "br1", "wl0", "wl1"), word_lines=("wl0", "wl1"),
        power="vdd", ground="gnd",
        storage={"q": ("wl0", "bl0"), "q_bar": ("wl0", "br0")},
        states={"q0": "q_bar", "q1": "q"}),
}

# Kit cells that calibrate the method against the kit's own tables. Their index is
# the project's own: the slews span the drivers' range from 10 ps, and the loads
# reach about fifty times each cell's input capacitance.
KIT_PREFIX = "sky130_fd_sc_hd__"
KIT_WELLS = {"VPB": "nwell", "VNB": "pwell"}
KIT_SLEWS = (0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1.0, 1.5)
INV2_LOADS = (0.0005, 0.003, 0.008, 0.02, 0.04, 0.08, 0.15, 0.25)
NAND2_LOADS = (0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.07, 0.12)

KIT_CELLS = {
    KIT_PREFIX + "inv_2": Cell(
        name=KIT_PREFIX + "inv_2", subckt=KIT_PREFIX + "inv_2", source="sky130_fd_sc_hd",
        layout=KIT_PREFIX + "inv_2",
        inputs=("A",), outputs={"Y": "!A"}, power="VPWR", ground="VGND",
        arcs=(Arc("A", "Y", "negative_unate", {}),),
        loads_pf=INV2_LOADS, slews_ns=KIT_SLEWS, wells=KIT_WELLS),
    KIT_PREFIX + "nand2_1": Cell(
        name=KIT_PREFIX + "nand2_1", subckt=KIT_PREFIX + "nand2_1", source="sky130_fd_sc_hd",
        layout=KIT_PREFIX + "nand2_1",
        inputs=("A", "B"), outputs={"Y": "!(A&B)"}, power="VPWR", ground="VGND",
        arcs=(Arc("A", "Y", "negative_unate", {"B": "vdd"}),
              Arc("B", "Y", "negative_unate", {"A": "vdd"})),
        loads_pf=NAND2_LOADS, slews_ns=KIT_SLEWS, wells=KIT_WELLS),
}


@dataclass(frozen=True)
class CellSet:
    library: str          # Liberty library name before the corner
    title: str            # what the library holds, for its header
    cells: dict
    netlists: str         # default netlist folder
    netlist_file: str     # file name in it, with {cell}
    netlist_step: str     # the command that writes the netlists
    pending: str          # pending key prefix of a cell that is left out
    misses: str           # file of left-out rows beside the libraries
    verilog: bool
    loads: dict = field(default_factory=dict)


SETS = {
    "sram_drivers": CellSet(
        library="sram_drivers",
        title="word-line driver cells and the bit-cell load of sky130_sram_1kbyte_1rw1r_32x256_8",
        cells=CELLS, netlists="build/netlists", netlist_file="{cell}.sp",
        netlist_step="farad-window netlists", pending="sram", misses="misses.txt",
        verilog=True, loads=LOADS),
    "kit_calibration": CellSet(
        library="kit_calibration",
        title="sky130_fd_sc_hd calibration cells from the kit's extracted layout",
        cells=KIT_CELLS, netlists="build/extracted", netlist_file="{cell}.spice",
        netlist_step="signoff extract signoff/kit_calibration.toml", pending="kit_calibration",
        misses="kit_calibration_misses.txt", verilog=False),
}
DRIVERS = SETS["sram_drivers"]

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.80, "temp": 25.0},
    "ss": {"process": "ss", "vdd": 1.60, "temp": 100.0},
    "ff": {"process": "ff", "vdd": 1.95, "temp": -40.0},
}


def pick_set(name):
    """Return the cell set by name; stop on an unknown one."""
    from .. import FlowError
    if name not in SETS:
        raise FlowError(f"unknown cell set {name}; known: {', '.join(SETS)}")
    return SETS[name]


def pick_cells(names, cells=CELLS):
    """Return the cells asked for, all by default; stop on an unknown name."""
    from .. import FlowError
    if not names:
        return list(cells.values())
    unknown = [name for name in names if name not in cells]
    if unknown:
        raise FlowError(f"unknown cell {', '.join(unknown)}; known: {', '.join(cells)}")
    return [cells[name] for name in names]


def pick_set_cells(names, cell_set):
    """Return the set's driver cells and load cells asked for, all of both by default; stop on an unknown name."""
    from .. import FlowError
    if not names:
        return list(cell_set.cells.values()), list(cell_set.loads.values())
    known = {**cell_set.cells, **cell_set.loads}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise FlowError(f"unknown cell {', '.join(unknown)}; known: {', '.join(known)}")
    return ([cell_set.cells[name] for name in names if name in cell_set.cells],
            [cell_set.loads[name] for name in names if name in cell_set.loads])


def pick_corners(names):
    """Return the corners asked for, all by default; stop on an unknown name."""
    from .. import FlowError
    if not names:
        return list(CORNERS)
    unknown = [name for name in names if name not in CORNERS]
    if unknown:
        raise FlowError(f"unknown corner {', '.join(unknown)}; known: {', '.join(CORNERS)}")
    return list(names)

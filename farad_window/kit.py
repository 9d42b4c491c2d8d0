"""Process kit paths"""

import os
from dataclasses import dataclass
from pathlib import Path

from . import FlowError

MACRO = "sky130_sram_1kbyte_1rw1r_32x256_8"


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @property
    def macro_spice(self) -> Path:
        return self.root / self.name / "libs.ref/sky130_sram_macros/spice" / f"{MACRO}.spice"

    @property
    def macro_gds(self) -> Path:
        return self.root / self.name / "libs.ref/sky130_sram_macros/gds" / f"{MACRO}.gds"

    @property
    def leaf_cells(self) -> Path:
        return self.root / "sky130_fd_bd_sram/cells"

    def cell_lef(self, library: str) -> Path:
        return self.root / self.name / "libs.ref" / library / "lef" / f"{library}.lef"

    @property
    def models(self) -> Path:
        return self.root / self.name / "libs.tech/combined/sky130.lib.spice"

    @property
    def spinit(self) -> Path:
        return self.root / self.name / "libs.tech/combined/spinit"


def open_kit(name: str | None = None, root: str | None = None) -> Kit:
    """Return the kit, or stop with the path that is missing."""
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise FlowError("PDK_ROOT is not set; point it at the folder that holds sky130A")
    name = name or os.environ.get("PDK") or "sky130A"
    kit = Kit(name, Path(root))
    if not (kit.root / name).is_dir():
        raise FlowError(f"kit {name} not found: {kit.root / name} is not a folder")
    for path in (kit.macro_spice, kit.macro_gds, kit.models):
        if not path.is_file():
            raise FlowError(f"kit {name} lacks {path}")
    return kit

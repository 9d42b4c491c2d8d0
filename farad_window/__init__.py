"""farad-window: Magic's extraction on the sky130 SRAM macros, and its timing."""

__version__ = "0.1.0"


class FlowError(RuntimeError):
    """A step that cannot go on; the message names the file, line or run."""

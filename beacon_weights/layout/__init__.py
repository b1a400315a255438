"""Layouts of the DAC's unit current source and switch slice, one GDS file a cell."""

from pathlib import Path

from beacon_weights.layout import cells
from beacon_weights.spec import cell_name


def write(kit, sizes, design, folder):
    """Draw both cells into folder as CELL.gds and return the paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for suffix, builder in (("unit", cells.unit), ("switch", cells.switch)):
        name = cell_name(design, suffix)
        written.append(builder(kit, sizes, name).write(folder / f"{name}.gds"))
    return written

"""Layouts of the DAC's unit current source and switch slice, one GDS file a cell."""

from pathlib import Path

from beacon_weights.layout import cells


def write(kit, sizes, design, folder):
    """Draw both cells into folder as CELL.gds and return the paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    prefix = design.split("_")[0]
    written = []
    for suffix, builder in (("unit", cells.unit), ("switch", cells.switch)):
        name = f"{prefix}_{suffix}"
        written.append(builder(kit, sizes, name).write(folder / f"{name}.gds"))
    return written

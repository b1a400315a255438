"""Layouts of the DAC's own cells, one GDS file a cell."""

from pathlib import Path

from beacon_weights.spec import cell_name


def write(kit, sizes, design, folder, cells):
    """Draw each cell of the table into folder as CELL.gds and return the paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in cells:
        name = cell_name(design, cell.part)
        written.append(cell.layout(kit, sizes, name).write(folder / f"{name}.gds"))
    return written

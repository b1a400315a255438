"""SPICE netlists of the DAC's own cells, one file a cell."""

from pathlib import Path

from beacon_weights.spec import cell_name


def write(kit, sizes, design, folder, cells):
    """Write each cell of the table into folder as CELL.spice and return the paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in cells:
        name = cell_name(design, cell.part)
        path = folder / f"{name}.spice"
        path.write_text(f"* {name}, written by beacon_weights.netlist\n{cell.netlist(kit, sizes, name)}\n")
        written.append(path)
    return written

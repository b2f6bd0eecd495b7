from pathlib import Path

import klayout.db as db


class CheckError(RuntimeError):
    pass


def read(path, cell_name):
    """The layout of a GDS file and its cell, or CheckError naming what is missing or unreadable."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckError(f"{path}: no cell {cell_name}")
    return layout, cell

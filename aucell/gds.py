"""Reading one cell of a GDS file for our own layout checks."""
from pathlib import Path

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"


class LayoutError(Exception):
    """A layout that a check cannot read."""


def read_cell(path, cell: str) -> tuple[db.Layout, db.Cell]:
    path = Path(path)
    if not path.exists():
        raise LayoutError(f"{path} does not exist")
    try:
        with path.open("rb") as file:
            header = file.read(len(GDS_HEADER))
    except OSError as error:
        raise LayoutError(f"{path} cannot be read: {error.strerror}") from None
    if header != GDS_HEADER:
        raise LayoutError(f"{path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path} cannot be read: {str(error).removesuffix(' in Layout.read')}") from None
    top = layout.cell(cell)
    if top is None:
        names = ", ".join(sorted(each.name for each in layout.each_cell())) or "none"
        raise LayoutError(f"{path} holds no cell {cell} (its cells: {names})")
    return layout, top

"""GDS output through gdstk."""

from pathlib import Path

import gdstk

from .geometry import Cell, Rect
from .layers import LAYERS


def to_library(cells: list[Cell]) -> gdstk.Library:
    library = gdstk.Library("hewfet", unit=1e-6, precision=1e-9)
    for cell in cells:
        library.add(_cell(cell))
    return library


def _cell(cell: Cell) -> gdstk.Cell:
    out = gdstk.Cell(cell.name)
    for shape in cell.shapes:
        layer, datatype = LAYERS[shape.layer].gds
        points = shape.points() if isinstance(shape, Rect) else shape.points
        out.add(gdstk.Polygon([(x / 1000, y / 1000) for x, y in points], layer=layer, datatype=datatype))
    for pin in cell.pins:
        table = LAYERS[pin.rect.layer]
        corners = [(x / 1000, y / 1000) for x, y in pin.rect.points()]
        if table.routing:
            out.add(gdstk.Polygon(corners, layer=table.gds[0], datatype=table.gds[1]))
        out.add(gdstk.Polygon(corners, layer=table.pin[0], datatype=table.pin[1]))
        x, y = pin.rect.centre
        out.add(gdstk.Label(pin.name, (x / 1000, y / 1000), layer=table.label[0], texttype=table.label[1]))
    return out


def write(cells: list[Cell], path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    to_library(cells).write_gds(str(path))

"""Ties the n-well to VPWR and the substrate to VGND; also the end cell of every row."""

from ..floorplan import HEIGHT, IMPLANT_OVERHANG, WELL_SPLIT, frame
from ..geometry import Cell, Transform
from ..pcells.tap import tap
from ..rules import relaxed

SITES = 2
TAP_WIDTH = 280


def place_ties(cell: Cell, substrate: Cell, well: Cell, tap_width: int) -> None:
    """Puts the substrate tie over VGND and the well tie under VPWR, centred on a framed
    cell, with the implant islands around them. Each tie's terminal "li1" is its strap."""
    width = cell.boundary.x1
    left = (width - tap_width) // 2
    grow = relaxed("n/psdm.5b")
    bottom = IMPLANT_OVERHANG + grow
    height = substrate.bbox().height
    low = cell.merge(substrate, Transform(left, bottom))["li1"][0]
    high = cell.merge(well, Transform(left, HEIGHT - bottom - height))["li1"][0]
    cell.rect("li1", low.x0, 0, low.x1, low.y1)
    cell.rect("li1", high.x0, high.y0, high.x1, HEIGHT)

    # IMPLANTS
    # Each tap sits in a full-width island of the opposite implant. The strip along the rail
    # keeps the rail's own implant, so that islands of neighbouring bits never touch.
    island = bottom + height + grow
    cell.rect("nsdm", 0, -IMPLANT_OVERHANG, width, IMPLANT_OVERHANG)
    cell.rect("psdm", 0, IMPLANT_OVERHANG, width, island)
    cell.rect("nsdm", 0, island, width, WELL_SPLIT)
    cell.rect("psdm", 0, WELL_SPLIT, width, HEIGHT - island)
    cell.rect("nsdm", 0, HEIGHT - island, width, HEIGHT - IMPLANT_OVERHANG)
    cell.rect("psdm", 0, HEIGHT - IMPLANT_OVERHANG, width, HEIGHT + IMPLANT_OVERHANG)


def build() -> Cell:
    cell = Cell("hewfet_tap_1")
    frame(cell, SITES, implants="none")
    substrate = tap("ptap", "p", TAP_WIDTH, implants=False)
    well = tap("ntap", "n", TAP_WIDTH, implants=False)
    place_ties(cell, substrate, well, TAP_WIDTH)
    return cell

"""The bit: height, site, rails, wells, implants and tracks shared by every slice."""

from .geometry import Cell, Rect

SITE = "unithddbl"
SITE_WIDTH = 460
HEIGHT = 5440

RAIL_WIDTH = 480               # met1, centred on the bottom (VGND) and top (VPWR) edges
LI_RAIL_WIDTH = 170            # li1 under each met1 rail
MCON_PITCH = 460               # rail mcons at x = 230 + 460 k
NWELL_OVERHANG = 190           # past the left and right edges
WELL_SPLIT = 2720              # n-well bottom and the nsdm / psdm boundary
IMPLANT_OVERHANG = 190         # past the top and bottom edges, shared with the mirrored bit
TRACK_OFFSET = 170
TRACK_PITCH = 340
TRACKS = tuple(TRACK_OFFSET + TRACK_PITCH * k for k in range(1, 15))   # 0.51 to 4.93 um
UPPER_INSET = 380              # met2 and above stay this far inside the top and bottom edges

# Met1 tracks kept free of cell shapes so that a column can run nets across a slice.
# They lie over the diffusion rows, because slices run met1 vertically in the channel.
RESERVED_TRACKS = (TRACKS[0], TRACKS[1], TRACKS[13])   # 0.51, 0.85 and 4.93 um


def track(k: int) -> int:
    """Centre of met1 track k (1 to 14)."""
    if not 1 <= k <= 14:
        raise ValueError(f"track {k} is outside 1 to 14")
    return TRACK_OFFSET + TRACK_PITCH * k


def frame(cell: Cell, sites: int, nwell: bool = True, implants: str = "logic") -> None:
    """Boundary, rails, n-well and implants of a slice `sites` wide.

    implants is "logic" (nsdm below the split, psdm above) or "none".
    """
    width = sites * SITE_WIDTH
    cell.boundary = Rect("prBoundary", 0, 0, width, HEIGHT)
    cell.add(cell.boundary)

    # RAILS
    half = RAIL_WIDTH // 2
    li_half = LI_RAIL_WIDTH // 2
    for net, y in (("VGND", 0), ("VPWR", HEIGHT)):
        cell.rect("li1", 0, y - li_half, width, y + li_half)
        for x in range(SITE_WIDTH // 2, width, MCON_PITCH):
            cell.rect("mcon", x - 85, y - 85, x + 85, y + 85)
        cell.pin(net, Rect("met1", 0, y - half, width, y + half), "INOUT",
                 "GROUND" if net == "VGND" else "POWER")

    # WELLS AND IMPLANTS
    if nwell:
        cell.rect("nwell", -NWELL_OVERHANG, WELL_SPLIT, width + NWELL_OVERHANG, HEIGHT + NWELL_OVERHANG)
    if implants == "logic":
        cell.rect("nsdm", 0, -IMPLANT_OVERHANG, width, WELL_SPLIT)
        cell.rect("psdm", 0, WELL_SPLIT, width, HEIGHT + IMPLANT_OVERHANG)
    elif implants != "none":
        raise ValueError(f"{cell.name}: implants are 'logic' or 'none', not {implants!r}")


def well_pins(cell: Cell) -> None:
    """VPB on the n-well and VNB on the substrate, for a row cell without taps."""
    width = cell.boundary.x1
    cell.pin("VPB", Rect("nwell", 0, WELL_SPLIT + 200, width, HEIGHT - 300), "INOUT", "POWER")
    cell.pin("VNB", Rect("pwell", 0, 300, width, WELL_SPLIT - 200), "INOUT", "GROUND")

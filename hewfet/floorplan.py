"""The bit: height, site, rails, wells, implants and tracks shared by every slice."""

from dataclasses import dataclass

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
# The grid's met3 pad under a met4 strap reaches 0.24 um into the row, and m3.2 is 0.30 um.
# Row cells draw no met4, because the met4 straps cross every cell.
MET3_INSET = 540

# EDGE INSET
# Every shape but rails, wells and implants keeps half its layer's relaxed spacing from the
# cell boundary, so that any two slices abut in any flip.
INSET_RULES = {
    "li1": "li.3",
    "met1": "m1.2",
    "met2": "m2.2",
    "diff": "difftap.3",
    "tap": "difftap.3",
    "poly": "poly.2",
    "licon1": "licon.2",
    "mcon": "ct.2",
    "via": "via.2",
    "npc": "npc.2",
}
INSET_FREE = {"nwell", "nsdm", "psdm", "prBoundary"}     # pwell is a pin layer, never drawn

# DEVICE ROWS
# The n row hangs below N_TOP and the p row stands on P_BOTTOM, both next to the well split.
# The gap between them holds every gate contact: two cuts stacked, on pads at two heights
# that alternate along the row so that neighbouring pads keep poly.2.
N_TOP = 1580
GATE_GAP = 1960
P_BOTTOM = N_TOP + GATE_GAP    # 3.54 um
GATE_CUTS = {
    "low": (N_TOP + 285, N_TOP + 645),      # cut bottoms
    "high": (N_TOP + 1140, N_TOP + 1500),
}
PAD_ENDS = 80                  # licon.8a and li.5 past the outer cuts

# Met1 tracks kept free of slice metal so that a column can run nets across a slice.
# Slices keep their met1 between MET1_LOW and MET1_HIGH.
RESERVED_TRACKS = (TRACKS[0], TRACKS[12], TRACKS[13])   # 0.51, 4.59 and 4.93 um
MET1_LOW = 740
MET1_HIGH = 4360

# Port rows: tracks over the n row, over each pad height and over the p row
ROWS = {
    "n": (TRACKS[2], TRACKS[3]),           # 1.19, 1.53 um
    "low": (TRACKS[4], TRACKS[5]),         # 1.87, 2.21 um
    "high": (TRACKS[7], TRACKS[8]),        # 2.89, 3.23 um
    "p": (TRACKS[9], TRACKS[10], TRACKS[11]),   # 3.57, 3.91, 4.25 um
}

# Landings: the router's mcon on the first vertical met2 track of an edge pin
MET2_OFFSET = 230
MET2_PITCH = 460
VIA1_PAD = (320, 260)          # met1 of a via1, long side along x
LANDING_CLEAR = 140            # m1.2 of the kit, around the via1 pad


def track(k: int) -> int:
    """Centre of met1 track k (1 to 14)."""
    if not 1 <= k <= 14:
        raise ValueError(f"track {k} is outside 1 to 14")
    return TRACK_OFFSET + TRACK_PITCH * k


def pad_span(height: str) -> tuple[int, int]:
    """Bottom and top of the poly and li1 pads of a gate contact at "low" or "high"."""
    first, second = GATE_CUTS[height]
    return first - PAD_ENDS, second + 170 + PAD_ENDS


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


# PORT PLAN OF THE COLUMN
# Each slice pin has an edge and a port row. Nets between neighbours are straight li1
# bridges, so both ends share a row. Nets that cross a slice run on a reserved track and
# drop at their pin's landing: via1 and met2 on the landing's met2 track, then two mcons.
@dataclass(frozen=True)
class Port:
    edge: str                   # "left" or "right"
    row: int                    # track centre, nm


@dataclass(frozen=True)
class BitNet:
    name: str
    kind: str                   # "bridge", "crossing" or "clock"
    pins: tuple                 # (slice, pin) pairs, in order along the bit
    track: int = 0              # reserved met1 track of a crossing net


PORTS = {
    "hewfet_xor_xnor_1": {
        "A": Port("left", ROWS["high"][0]),
        "B": Port("left", ROWS["low"][1]),
        "X": Port("right", ROWS["high"][0]),
        "XN": Port("right", TRACKS[1]),
    },
    "hewfet_aoi21_1": {
        "A1": Port("left", ROWS["high"][0]),
        "A2": Port("left", ROWS["low"][1]),
        "B1": Port("right", ROWS["low"][1]),
        "Y": Port("right", ROWS["p"][1]),
    },
    "hewfet_cgen_1": {
        "A": Port("left", ROWS["high"][0]),
        "B": Port("left", ROWS["low"][1]),
        "C": Port("left", ROWS["n"][1]),
        "X": Port("right", ROWS["high"][0]),
    },
    "hewfet_tspc_dff_1": {
        "D": Port("left", ROWS["high"][0]),
        "Q": Port("right", ROWS["high"][0]),
    },
    # The selects meet the XOR-XNOR's X and XN on straight bridges. A1 takes C where it
    # drops at the left edge, and A0 faces C_N from an inverter placed mirrored on the right.
    "hewfet_mux2i_1": {
        "S": Port("left", ROWS["high"][0]),
        "S_N": Port("left", TRACKS[1]),
        "A1": Port("left", ROWS["p"][1]),
        "A0": Port("right", ROWS["high"][0]),
        "Y": Port("right", ROWS["n"][0]),
    },
    "hewfet_inv_1": {
        "A": Port("left", ROWS["low"][1]),
        "Y": Port("right", ROWS["high"][0]),
    },
}

# Clock pins: met2 on one vertical track from the upper inset at the bottom to that at the top,
# so that the tiler can join the flip-flops of a column into one spine
CLOCKS = {
    "hewfet_tspc_dff_1": ("CLK", 9),
}


def met2_track(k: int) -> int:
    """Centre of vertical met2 track k, counted from the left edge."""
    if k < 0:
        raise ValueError(f"met2 track {k} is left of the cell")
    return MET2_OFFSET + MET2_PITCH * k


# Slices of one bit from left to right, as planned with a second XOR-XNOR for the sum. The
# sum-path study chose the inverter and MUX2I, whose order and tracks the column's slice
# description sets.
BIT = (("tap", "hewfet_tap_1"), ("xor_p", "hewfet_xor_xnor_1"), ("xor_s", "hewfet_xor_xnor_1"),
       ("cgen", "hewfet_cgen_1"), ("dff_s", "hewfet_tspc_dff_1"), ("dff_co", "hewfet_tspc_dff_1"),
       ("tap_end", "hewfet_tap_1"))

BIT_NETS = (
    BitNet("A", "crossing", (("xor_p", "A"), ("cgen", "A")), RESERVED_TRACKS[0]),
    BitNet("B", "crossing", (("xor_p", "B"), ("cgen", "B")), RESERVED_TRACKS[1]),
    BitNet("C", "crossing", (("xor_s", "B"), ("cgen", "C")), RESERVED_TRACKS[2]),
    BitNet("P", "bridge", (("xor_p", "X"), ("xor_s", "A"))),
    BitNet("S", "crossing", (("xor_s", "X"), ("dff_s", "D")), RESERVED_TRACKS[1]),
    BitNet("CO", "crossing", (("cgen", "X"), ("dff_co", "D")), RESERVED_TRACKS[0]),
    BitNet("CLK", "clock", (("dff_s", "CLK"), ("dff_co", "CLK"))),
)

# Within this lane of each edge, supply straps keep clear of the rows of that edge's pins
EDGE_LANE = MET2_OFFSET + VIA1_PAD[0] // 2 + LANDING_CLEAR      # 0.53 um

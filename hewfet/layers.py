"""SKY130 layers by the kit's names, with GDS numbers and Magic types."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Layer:
    name: str
    gds: tuple[int, int]
    magic: str
    pin: tuple[int, int] | None = None     # pin shapes
    label: tuple[int, int] | None = None   # label text
    routing: bool = False                  # appears in LEF as pin or OBS metal


# Magic types are those of sky130A.tech. The .mag writer splits diff and tap into
# n and p types by implant, and writes the implants and npc as mask hints and the
# boundary as FIXED_BBOX, so those four Magic names are never painted.
LAYERS = {
    layer.name: layer
    for layer in (
        Layer("nwell", (64, 20), "nwell", pin=(64, 16), label=(64, 5)),
        Layer("pwell", (64, 44), "pwell", pin=(122, 16), label=(64, 59)),
        Layer("diff", (65, 20), "ndiffusion"),
        Layer("tap", (65, 44), "psubdiff"),
        Layer("poly", (66, 20), "polysilicon", pin=(66, 16), label=(66, 5)),
        Layer("licon1", (66, 44), "ndiffc"),
        Layer("npc", (95, 20), "npc"),
        Layer("nsdm", (93, 44), "nsdm"),
        Layer("psdm", (94, 20), "psdm"),
        Layer("li1", (67, 20), "locali", pin=(67, 16), label=(67, 5), routing=True),
        Layer("mcon", (67, 44), "viali"),
        Layer("met1", (68, 20), "metal1", pin=(68, 16), label=(68, 5), routing=True),
        Layer("via", (68, 44), "via1"),
        Layer("met2", (69, 20), "metal2", pin=(69, 16), label=(69, 5), routing=True),
        Layer("prBoundary", (235, 4), "boundary"),
    )
}

# CUTS
CUT_BELOW = {"licon1": ("diff", "li1"), "mcon": ("li1", "met1"), "via": ("met1", "met2")}


def layer(name: str) -> Layer:
    try:
        return LAYERS[name]
    except KeyError:
        raise KeyError(f"unknown layer {name!r}; known: {', '.join(LAYERS)}") from None

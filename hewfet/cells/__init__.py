"""Slices of the library, each drawn by hand with the PCells."""

import importlib

NAMES = ("hewfet_xor_xnor_1", "hewfet_cgen_1", "hewfet_aoi21_1", "hewfet_mux2i_1", "hewfet_inv_1",
         "hewfet_tspc_dff_1", "hewfet_tap_1", "hewfet_fill_1", "hewfet_fill_2", "hewfet_fill_4")
WELLTAPS = ("hewfet_tap_1",)
FILLS = ("hewfet_fill_1", "hewfet_fill_2", "hewfet_fill_4")


def lef_class(name: str) -> str:
    if name in WELLTAPS:
        return "CORE WELLTAP"
    if name in FILLS:
        return "CORE SPACER"
    return "CORE"


def build(name: str):
    if name not in NAMES:
        raise KeyError(f"no slice named {name!r}")
    return importlib.import_module(f"{__name__}.{name}").build()

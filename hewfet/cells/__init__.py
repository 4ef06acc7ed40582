"""Slices of the library, each drawn by hand with the PCells."""

import importlib

NAMES = ("hewfet_xor_xnor_1", "hewfet_aoi21_1", "hewfet_tap_1")
WELLTAPS = ("hewfet_tap_1",)


def build(name: str):
    if name not in NAMES:
        raise KeyError(f"no slice named {name!r}")
    return importlib.import_module(f"{__name__}.{name}").build()

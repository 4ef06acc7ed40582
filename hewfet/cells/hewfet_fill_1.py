"""Keeps rails, n-well and implants continuous across a gap of 1 site."""

from .draw import fill


def build():
    return fill("hewfet_fill_1", 1)

"""Keeps rails, n-well and implants continuous across a gap of 2 sites."""

from .draw import fill


def build():
    return fill("hewfet_fill_2", 2)

"""Hewfet: SKY130 device PCells and pitch-matched datapath slices."""

__version__ = "0.1.0"

"""Zucas: a layout synthesiser and 12-track DCVS standard-cell library for sky130A."""

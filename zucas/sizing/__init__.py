"""Zucas sizing (the specification, section 4)."""

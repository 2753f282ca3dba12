"""Zucas synth package."""

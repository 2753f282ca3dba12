"""Zucas signoff package."""

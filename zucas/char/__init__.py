"""Zucas char package."""

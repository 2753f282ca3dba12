"""Zucas block package."""

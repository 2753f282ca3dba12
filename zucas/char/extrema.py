"""Every worst / least / greatest value that characterisation writes or judges, in one place.

Each function has a test on unequal inputs in both orders (tests/test_liberty.py).
"""


def largest(values):
    """Greatest of the values (used for max_capacitance = the largest grid load)."""
    vals = list(values)
    if not vals:
        raise ValueError("largest() of nothing")
    return max(vals)


def smallest(values):
    """Least of the values (used for the Verilog specify point: the smallest slew and load)."""
    vals = list(values)
    if not vals:
        raise ValueError("smallest() of nothing")
    return min(vals)


def worst_leakage(per_state):
    """cell_leakage_power: the worst case (greatest) of the per-state leakage powers."""
    return largest(per_state)


def allowed_error(reference, rel, floor):
    """The larger of rel * |reference| and an absolute floor (floor 0 for non-time figures)."""
    return max(rel * abs(reference), floor)


def within(value, reference, rel, floor=0.0):
    """True when |value - reference| is no more than allowed_error(reference, rel, floor)."""
    return abs(value - reference) <= allowed_error(reference, rel, floor)

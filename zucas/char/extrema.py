"""Every worst / least / greatest value that characterisation writes or judges, in one place.

Each function has a test on unequal inputs in both orders (tests/test_liberty.py).
"""


def largest(values):
    """Greatest of the values."""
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


def max_capacitance(loads, tables, limit):
    """An output pin's max_capacitance: the least, over its transition tables and their input
    slews, of the load at which the transition reaches `limit` (linear between grid loads,
    and along the first segment below the smallest load); the largest grid load where no
    table reaches it. Each table is rows (one per input slew) of transitions against `loads`
    (ascending). A row that does not grow along its first segment and is already past the
    limit at the smallest load gives no value: ValueError."""
    loads = list(loads)
    if not loads or loads != sorted(loads):
        raise ValueError("loads must be given in ascending order")
    found = []
    for table in tables:
        for row in table:
            if len(row) != len(loads):
                raise ValueError("a table row does not match the loads")
            for j, v in enumerate(row):
                if v > limit:
                    i = max(j, 1)
                    a, b = row[i - 1], row[i]
                    if b <= a:
                        raise ValueError(f"transition {v} past {limit} and not growing with load")
                    c = loads[i - 1] + (loads[i] - loads[i - 1]) * (limit - a) / (b - a)
                    if c <= 0:
                        raise ValueError(f"transition past {limit} at every load down to 0")
                    found.append(c)
                    break
    return smallest(found) if found else largest(loads)

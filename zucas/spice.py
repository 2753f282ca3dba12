"""SPICE text shared by every stage that reads a netlist."""


def logical_lines(text: str, error=ValueError) -> list:
    """SPICE lines with `+` continuations joined; comments and blank lines dropped.
    A continuation with nothing before it raises `error`."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise error("continuation line with nothing to continue")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out

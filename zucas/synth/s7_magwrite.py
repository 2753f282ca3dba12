"""Stage 7: write the cell as Magic `.mag` text, byte-stable (no timestamps, sorted output).

Within one Magic plane, tiles of different types must not overlap: each drawn type is written
minus the types above it on its plane; contact types are written as drawn (a contact over
another contact is Magic's stacked contact).
"""
from zucas import tech

# Magic types by plane, highest first; contact types are listed in every plane they join.
CONTACTS = ("ndiffc", "pdiffc", "polycont", "psubdiffcont", "nsubdiffcont", "viali")
PLANES = {
    "well": ("nwell", "pwell"),
    "active": ("ndiffc", "pdiffc", "polycont", "psubdiffcont", "nsubdiffcont",
               "nmos", "pmos", "ndiff", "pdiff", "psubdiff", "nsubdiff", "poly"),
    "locali": ("ndiffc", "pdiffc", "polycont", "psubdiffcont", "nsubdiffcont", "viali", "locali"),
    "metal1": ("viali", "metal1"),
}
ORDER = ("nwell", "pwell", "nmos", "pmos", "ndiff", "pdiff", "psubdiff", "nsubdiff",
         "ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont", "poly", "polycont",
         "locali", "viali", "metal1")


def _region_cells(rects, xs, ys):
    """Set of compressed-grid cells (i, j) covered by the rectangles."""
    xi = {x: i for i, x in enumerate(xs)}
    yi = {y: j for j, y in enumerate(ys)}
    cells = set()
    for (x0, y0, x1, y1) in rects:
        for i in range(xi[x0], xi[x1]):
            for j in range(yi[y0], yi[y1]):
                cells.add((i, j))
    return cells


def _cells_to_rects(cells, xs, ys):
    """Maximal horizontal runs, then runs of equal extent merged upwards; sorted output."""
    rows = {}
    for (i, j) in cells:
        rows.setdefault(j, []).append(i)
    runs = []   # (j, i0, i1)
    for j in sorted(rows):
        ii = sorted(rows[j])
        start = prev = ii[0]
        for i in ii[1:]:
            if i != prev + 1:
                runs.append((j, start, prev + 1))
                start = i
            prev = i
        runs.append((j, start, prev + 1))
    open_ = {}  # (i0, i1) -> (j0, j1)
    out = []
    for j, i0, i1 in runs:
        key = (i0, i1)
        if key in open_ and open_[key][1] == j:
            open_[key] = (open_[key][0], j + 1)
        else:
            if key in open_:
                out.append((key, open_[key]))
            open_[key] = (j, j + 1)
    out += list(open_.items())
    rects = [(xs[i0], ys[j0], xs[i1], ys[j1]) for (i0, i1), (j0, j1) in out]
    return sorted(rects, key=lambda r: (r[1], r[0], r[3], r[2]))


def normalise(layers):
    """layers: {magic type: [(x0, y0, x1, y1)]} -> the same, without same-plane overlaps."""
    xs = sorted({v for rs in layers.values() for r in rs for v in (r[0], r[2])})
    ys = sorted({v for rs in layers.values() for r in rs for v in (r[1], r[3])})
    cells = {t: _region_cells(rs, xs, ys) for t, rs in layers.items() if rs}
    out = {}
    for t, c in cells.items():
        above = set()
        for plane, types in PLANES.items():
            if t in types and t not in CONTACTS:
                for u in types[:types.index(t)]:
                    above |= cells.get(u, set())
        out[t] = _cells_to_rects(c - above, xs, ys)
    return {t: r for t, r in out.items() if r}


def write_mag(name, width, layers, labels, properties):
    """labels: [(layer, (x0, y0, x1, y1), text, port_index, port_class, port_use)]."""
    layers = normalise(layers)
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    for t in ORDER:
        if t in layers:
            lines.append(f"<< {t} >>")
            lines += [f"rect {x0} {y0} {x1} {y1}" for (x0, y0, x1, y1) in layers[t]]
    unknown = set(layers) - set(ORDER)
    if unknown:
        raise ValueError(f"layers with no place in the writer: {sorted(unknown)}")
    lines.append("<< labels >>")
    for layer, (x0, y0, x1, y1), text, idx, pclass, puse in sorted(labels, key=lambda l: l[3]):
        lines.append(f"flabel {layer} s {x0} {y0} {x1} {y1} 0 FreeSans 200 0 0 0 {text}")
        lines.append(f"port {idx} nsew {puse} {pclass}")
    lines.append("<< properties >>")
    for k, v in properties:
        lines.append(f"string {k} {v}")
    lines.append("<< end >>")
    return "\n".join(lines) + "\n"

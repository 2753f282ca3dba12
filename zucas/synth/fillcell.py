"""The fill cells (`fill_<n>`, n sites wide), drawn from the template: what a logic cell of that
width draws apart from its devices and signal wiring, and nothing else.

- met1 and li1 rails centred on the row edges, with an mcon on every vertical track
  (x = 0.23 + 0.46 k), as the router draws them in every logic cell (s6_route `_fixed_shapes`);
- nwell from the template's nwell edge to the top and pwell below it, full width, labelled VPB
  and VNB, and the rails labelled VPWR and VGND, as `build.assemble` does;
- the logic cells' implants as Magic mask hints (`build.common_properties`): nsdm below, psdm
  above the template's implant split, full width, so that a fill beside or diagonally across a
  row edge from a logic cell continues its implants (the tap cell keeps these at its row edges);
- LEF class CORE SPACER, the library's site, symmetry X Y.

No diffusion, poly, contact to the substrate or well: a fill has no devices and ties nothing
(the taps tie the wells)."""
import re

from zucas.tech import TEMPLATE as T, RULES, du

FILL_NAME = re.compile(r"^fill_([1-9][0-9]*)$")


def fill_sites(cell):
    """Width of a fill cell in sites, from its name fill_<n>; refuses any other name."""
    m = FILL_NAME.match(cell.short)
    if not m:
        raise ValueError(f"{cell.name}: a fill cell is named fill_<sites>, not {cell.short!r}")
    return int(m.group(1))


def rails(w):
    """{magic type: rects} of the two power rails of a cell `w` wide (5 nm units): li1 and met1
    centred on y = 0 (VGND) and y = H (VPWR), an mcon on every vertical track that fits."""
    H = du(T.height)
    li, m1 = du(T.rail_li_w) // 2, du(T.rail_m1_w) // 2
    cut = du(RULES["ct.1"]) // 2
    L = {"locali": [], "viali": [], "metal1": []}
    for yc in (0, H):
        L["locali"].append((0, yc - li, w, yc + li))
        L["metal1"].append((0, yc - m1, w, yc + m1))
        x = du(T.track_x_offset)
        while x + cut <= w:
            L["viali"].append((x - cut, yc - cut, x + cut, yc + cut))
            x += du(T.track_x_pitch)
    return L


def fill_layers(cell):
    from .build import PORT_CLASS, PWELL_Y1, common_properties
    if cell.kind != "fill":
        raise ValueError(f"{cell.name}: kind {cell.kind!r}, not a fill cell")
    if set(cell.ports) != {"VPWR", "VGND", "VPB", "VNB"} or cell.inputs or cell.outputs:
        raise ValueError(f"{cell.name}: a fill cell has the ports VPWR VGND VPB VNB only, "
                         f"not {list(cell.ports)}")
    w = fill_sites(cell) * du(T.site_w)
    H = du(T.height)
    L = {k: [] for k in ("nwell", "pwell")}
    L["nwell"].append((0, du(T.nwell_y0), w, H))
    L["pwell"].append((0, 0, w, PWELL_Y1))
    L.update(rails(w))
    rh = du(T.rail_m1_w) // 2
    shape = {"VPWR": ("metal1", (0, H - rh, w, H + rh)), "VGND": ("metal1", (0, -rh, w, rh)),
             "VPB": ("nwell", (0, du(T.nwell_y0), w, H)), "VNB": ("pwell", (0, 0, w, PWELL_Y1))}
    labels = [(*shape[p], p, i, *PORT_CLASS[p]) for i, p in enumerate(cell.ports, start=1)]
    return cell, w, L, labels, common_properties(w, "CORE SPACER")

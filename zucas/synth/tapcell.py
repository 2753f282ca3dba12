"""The tap cell, drawn from the template: a p tap to VGND in the n row and an n tap to VPWR in
the p row, one site wide. The nwell reaches 0.19 um past both side edges so that a tap at the
end of a row still encloses its n tap by the rule (difftap.8).

Implants (Magic mask hints, full width; zucas/tech.py): at each row edge a band of the logic
cells' implant (nsdm at VGND, psdm at VPWR), tap_edge_implant tall, so that across a row edge
the tap meets every cell, at any offset and at a corner, with the implant that cell has there;
between the bands psdm over the p tap below tap_implant_split_y and nsdm over the n tap above.
Each tap keeps the implant enclosure (sdm.enc) inside its own implant."""
from zucas import tech
from zucas.tech import TEMPLATE as T, du

PORT_CLASS = {"VPWR": ("inout", "power"), "VGND": ("inout", "ground")}


def tap_layers(cell):
    w = du(T.site_w)                     # 92
    H = du(T.height)
    x0, x1 = du(0.145), du(0.315)        # tap diffusion = licon width, centred
    enc = du(0.12)                       # tap enclosure of licon along the strip
    L = {k: [] for k in ("nwell", "pwell", "psubdiff", "nsubdiff", "psubdiffcont",
                         "nsubdiffcont", "locali", "viali", "metal1")}
    band = du(T.tap_edge_implant)
    sdm = du(tech.RULES["sdm.enc"])
    cut, gap = du(tech.RULES["licon.1"]), du(tech.RULES["licon.2"])
    # p tap, n row: its diffusion starts the implant enclosure above the VGND band
    y = band + sdm + enc
    cuts_p = [(y, y + cut), (y + cut + gap, y + 2 * cut + gap)]
    L["psubdiff"].append((x0, cuts_p[0][0] - enc, x1, cuts_p[-1][1] + enc))
    L["psubdiffcont"] += [(x0, a, x1, b) for a, b in cuts_p]
    L["locali"].append((x0, 0, x1, cuts_p[-1][1] + du(0.08)))
    # n tap, p row: its diffusion ends the implant enclosure below the VPWR band
    y = H - band - sdm - enc
    cuts_n = [(y - 2 * cut - gap, y - cut - gap), (y - cut, y)]
    L["nsubdiff"].append((x0, cuts_n[0][0] - enc, x1, cuts_n[-1][1] + enc))
    L["nsubdiffcont"] += [(x0, a, x1, b) for a, b in cuts_n]
    L["locali"].append((x0, cuts_n[0][0] - du(0.08), x1, H))
    L["nwell"].append((-du(0.19), du(T.nwell_y0), w + du(0.19), H))
    # rails
    for yc in (0, H):
        L["locali"].append((0, yc - du(0.085), w, yc + du(0.085)))
        L["metal1"].append((0, yc - du(0.24), w, yc + du(0.24)))
        L["viali"].append((du(0.145), yc - du(0.085), du(0.315), yc + du(0.085)))
    labels = []
    for i, p in enumerate(cell.ports, start=1):
        yc = H if p == "VPWR" else 0
        labels.append(("metal1", (0, yc - du(0.24), w, yc + du(0.24)), p, i, *PORT_CLASS[p]))
    split = du(T.tap_implant_split_y)
    props = [("FIXED_BBOX", f"0 0 {w} {H}"), ("LEFclass", "CORE WELLTAP"),
             ("LEFsite", T.site_name), ("LEFsymmetry", "X Y"),
             ("MASKHINTS_NSDM", f"0 0 {w} {band} 0 {split} {w} {H - band}"),
             ("MASKHINTS_PSDM", f"0 {band} {w} {split} 0 {H - band} {w} {H}")]
    return cell, w, L, labels, props

"""Technology and template data: the one place every stage reads.

Lengths are in micrometres in the tables below; layout coordinates are integers in Magic's
internal unit of 5 nm (`magscale 1 2` with the kit's `scalegrid 1 2`), see `du()`.
Rule values are the kit's sky130A periphery rules, named as the kit's KLayout deck
(libs.tech/klayout/drc/sky130A_mr.drc) names them, or as Magic's tech file
(libs.tech/magic/sky130A.tech) does for the rules the deck does not check. tests/test_tech.py
compares every value of RULES with the kit: with the deck where the deck states the value, else
with Magic's tech file (its SOURCES table says which, rule by rule).
"""
from dataclasses import dataclass

GRID_UM = 0.005          # manufacturing grid (the specification, section 3.3)
UNITS_PER_UM = 200       # Magic internal units per micrometre (5 nm each)


def du(um: float) -> int:
    """Micrometres -> 5 nm units; refuses a value off the 0.005 um grid."""
    v = round(um * UNITS_PER_UM)
    if abs(v - um * UNITS_PER_UM) > 1e-6:
        raise ValueError(f"{um} um is off the {GRID_UM} um grid")
    return v


def um(units: int) -> float:
    return round(units / UNITS_PER_UM, 3)


# --- kit rule values (um) --------------------------------------------------------------
RULES = {
    # diffusion / tap
    "difftap.1": 0.15,    # min diff width
    "difftap.3": 0.27,    # min diff spacing
    "difftap.8": 0.18,    # nwell enclosure of p diff
    "difftap.9": 0.34,    # nwell spacing to n diff
    # poly
    "poly.1a": 0.15,      # min poly width (= gate length L)
    "poly.2": 0.21,       # min poly spacing
    "poly.4": 0.075,      # poly spacing to diff
    "poly.7": 0.25,       # diff extension past poly (source/drain length)
    "poly.8": 0.13,       # poly extension past diff (end cap)
    # licon (diff and poly contacts)
    "licon.1": 0.17,      # licon size (the deck checks it as licon.3, min. licon width)
    "licon.2": 0.17,      # licon spacing
    "licon.5a": 0.04,     # diff enclosure of licon
    "licon.5c": 0.06,     # diff enclosure of licon, one of two opposite sides
    "licon.8": 0.05,      # poly enclosure of licon
    "licon.8a": 0.08,     # poly enclosure of licon, one of two opposite sides
    "licon.11": 0.055,    # licon on diff to gate spacing
    "licon.14": 0.19,     # licon on poly to diff spacing
    "licon.9": 0.235,     # licon on poly to p diff (Magic: "licon.9 + psdm.5a")
    # li1
    "li.1": 0.17,         # li1 width
    "li.3": 0.17,         # li1 spacing
    "li.5": 0.08,         # li1 enclosure of licon on two opposite sides (Magic: "in one
                          # direction"; the deck words it "of 2 adjacent edges")
    # mcon / met1
    "ct.1": 0.17,         # mcon size (the deck: ct.1_a min. width, ct.1_b max. length)
    "ct.2": 0.19,         # mcon spacing
    "m1.1": 0.14,         # met1 width
    "m1.2": 0.14,         # met1 spacing
    "m1.4": 0.03,         # met1 enclosure of mcon (the deck's value is under 791_m1.4)
    "m1.5": 0.06,         # met1 enclosure of mcon, two adjacent edges
    # via / met2
    "via.1a": 0.15,       # via size (the deck: via.1a_a min. width, via.1a_b max. length)
    "via.2": 0.17,        # via spacing
    "m2.1": 0.14,         # met2 width
    "m2.2": 0.14,         # met2 spacing
    "m2.4": 0.055,        # met2 enclosure of via
    "m2.5": 0.085,        # met2 enclosure of via, two adjacent edges
    # wells and latch-up
    "nwell.1": 0.84,      # nwell width
    "nwell.2a": 1.27,     # nwell spacing
    "LU.2": 15.0,         # n diff to nearest p tap (Magic tech: "must be < 15.0um")
    "LU.3": 15.0,         # p diff to nearest n tap
    # implants (Magic draws nsdm/psdm from the diffusion; the template adds mask hints)
    "nsdm.1": 0.38,       # nsdm spacing
    "nsdm.2": 0.38,       # nsdm width
    "psdm.1": 0.38,       # psdm spacing
    "psdm.2": 0.38,       # psdm width
    "sdm.enc": 0.125,     # implant around diffusion: Magic's cifoutput grows diffusion by this
                          # to draw nsdm/psdm (not a rule name of the kit's; the deck has none)
}


def pitch(spacing: float, enclosure: float, cut: float) -> float:
    """The thesis's pitch equation, P = S + 2 (E + C/2) (Open-source standard cell and
    I/O cell design, section 3.1.1, equations (1) and (2))."""
    return round(spacing + 2 * (enclosure + cut / 2), 3)


# Recomputed from the kit's rules (the specification, section 3.1):
PITCH_M1_MCON = pitch(RULES["m1.2"], RULES["m1.4"], RULES["ct.1"])      # 0.37 um
PITCH_M1_MCON_ADJ = pitch(RULES["m1.2"], RULES["m1.5"], RULES["ct.1"])  # 0.43 um
PITCH_M2_VIA = pitch(RULES["m2.2"], RULES["m2.4"], RULES["via.1a"])     # 0.40 um
PITCH_M2_VIA_ADJ = pitch(RULES["m2.2"], RULES["m2.5"], RULES["via.1a"]) # 0.46 um
THESIS_TABLE_1 = {"P_m1": 0.37, "P_m2": 0.46}   # as printed in the thesis, table 1
# What the template uses (fixed, as in the thesis, section 3.1.1):
TRACK_PITCH_Y = 0.40     # met1 (horizontal) track pitch
N_TRACKS = 12
ROW_HEIGHT = round(TRACK_PITCH_Y * N_TRACKS, 3)   # 4.8 um
SITE_WIDTH = 0.46        # from the thesis's met2 pitch


@dataclass(frozen=True)
class Template:
    """The 12-track row template. y is measured from the VGND rail centre (row bottom)."""
    site_name: str = "zucas12t_site"
    site_w: float = SITE_WIDTH
    height: float = ROW_HEIGHT
    # routing tracks, offsets from the die/row origin
    track_x_offset: float = 0.23
    track_x_pitch: float = SITE_WIDTH
    track_y_offset: float = 0.20
    track_y_pitch: float = TRACK_PITCH_Y
    # power rails (centred on the row edges)
    rail_m1_w: float = 0.48
    rail_li_w: float = 0.17
    # device rows (diffusion y ranges)
    ndiff_y0: float = 0.235       # poly end cap (0.13) + half poly spacing (0.105)
    ndiff_y1_max: float = 1.16    # keeps difftap.9 (0.34) from the nwell edge (0.38 here)
    pdiff_y0_min: float = 1.755   # a gate pad on the track at 1.40 keeps licon.9 (0.235) below it
    pdiff_y1: float = 4.565       # 4.8 - 0.235
    nwell_y0: float = 1.54        # nwell bottom edge (all cells)
    # licons of a contact column stay inside these, so that their li1 (licon + li.5) keeps
    # li.3 from the li1 rails: 0.085 + 0.17 + 0.08 from each row edge
    cut_y_min: float = 0.335
    cut_y_max: float = 4.465
    # implants (drawn full width as Magic mask hints): in logic cells and fills nsdm below,
    # psdm above implant_split_y. The tap cell keeps that implant in a band tap_edge_implant
    # tall at each row edge (nsdm at VGND, psdm at VPWR), so that every row cell meets a row
    # edge with the same implant and no implant meets its own kind only at a corner across a
    # row edge; between the bands its own: psdm (p tap) below tap_implant_split_y, nsdm (n tap)
    # above. A band is at least nsdm.2/psdm.2 (0.38 um) tall, so that it stands alone at a row
    # end; tap_implant_split_y is at least nsdm.1/psdm.1 above implant_split_y, so that at the
    # tap's side its nsdm keeps its spacing from a logic cell's.
    implant_split_y: float = 1.55
    tap_edge_implant: float = 0.38
    tap_implant_split_y: float = 2.40
    # diffusion margin to the cell's left/right edge (half of difftap.3, on grid)
    diff_edge_margin: float = 0.135
    # taps: largest distance from any diffusion point to a tap (kit rule LU.2/LU.3)
    tap_reach: float = 15.0

    @property
    def w_n_max(self):
        return round(self.ndiff_y1_max - self.ndiff_y0, 3)

    @property
    def w_p_max(self):
        return round(self.pdiff_y1 - self.pdiff_y0_min, 3)

    def routing_tracks(self):
        """Block routing tracks, layer -> (x offset, x pitch, y offset, y pitch), from the die
        origin. li1, met1, met2 use the template's pitches; met3 and met4 (0.30 um wide, 0.30 um
        spacing) cannot, and use twice those pitches with the same offsets."""
        base = (self.track_x_offset, self.track_x_pitch, self.track_y_offset, self.track_y_pitch)
        wide = (self.track_x_offset, round(2 * self.track_x_pitch, 3),
                self.track_y_offset, round(2 * self.track_y_pitch, 3))
        return {"li1": base, "met1": base, "met2": base, "met3": wide, "met4": wide}

    def tracks_y(self):
        return [round(self.track_y_offset + k * self.track_y_pitch, 3) for k in range(N_TRACKS)]


TEMPLATE = Template()
# Largest distance between two tap cells' centres in a row such that every diffusion point
# lies within tap_reach of a tap: 2 * tap_reach (a point midway is tap_reach from each).
TAP_MAX_SPACING = 2 * TEMPLATE.tap_reach

# Magic layer names used by the writer
MAG_LAYERS = {
    "ndiff": "ndiff", "pdiff": "pdiff", "ndiffc": "ndiffc", "pdiffc": "pdiffc",
    "nmos": "nmos", "pmos": "pmos", "poly": "poly", "polycont": "polycont",
    "li1": "locali", "mcon": "viali", "met1": "metal1", "nwell": "nwell", "pwell": "pwell",
    "ptap": "psubdiff", "ntap": "nsubdiff", "ptapc": "psubdiffcont", "ntapc": "nsubdiffcont",
}

# Template practice (the specification, section 3.3), checked on every .mag by
# zucas/signoff/template_practice.py:
MIN_DIFF_LICONS = 2        # licons on every diffusion node (source/drain region, tap)
POLY_PAD_H_MAX = round(RULES["licon.1"] + 2 * RULES["licon.8"], 3)
                           # 0.27 um: the thesis's PH (section 3.1.3), a licon with licon.8 of
                           # poly above and below
MIN_PIN_CROSSINGS = 2      # routing-track crossings (TEMPLATE's tracks) under every li1 pin
# How Magic's cifoutput (style gdsii of libs.tech/magic/sky130A.tech, `layer CONT allcont`,
# `squares-grid 0 170 170`) cuts a contact area into licons: border, size, spacing (um).
LICON_CIF_CUT = (0.0, RULES["licon.1"], RULES["licon.2"])
# A .mag coordinate without a `magscale` line is Magic's sky130A lambda, 0.01 um; with
# `magscale n d` it is n/d of that (magscale 1 2: 0.005 um = 1 / UNITS_PER_UM).
MAG_LAMBDA_UM = 0.01

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

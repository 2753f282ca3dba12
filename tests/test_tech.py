"""Every rule value of zucas/tech.py's RULES compared with the kit, and the template's numbers
checked against the rules they come from.

Where each value is compared (SOURCES below, rule by rule):
- The kit's KLayout deck (libs.tech/klayout/drc/sky130A_mr.drc): the value its `.output(...)`
  message states, and the number in the check on the same line where there is one (the two
  must agree). Under the rule's own name for difftap.1 (and difftap.1_a), difftap.3, poly.1a,
  poly.2, licon.2, li.1, li.3, li.5, ct.2, m1.1, m1.2, m1.5, via.2, m2.1, m2.2, m2.4, m2.5,
  nwell.1, nwell.2a, nsdm.1, nsdm.2, psdm.1, psdm.2. Under the deck's other names where its
  check of that name holds no value: ct.1 (ct.1_a, ct.1_b), m1.4 (791_m1.4), via.1a
  (via.1a_a, via.1a_b), licon.1 (licon.3, min. licon width).
- Magic's tech file (libs.tech/magic/sky130A.tech), for the rules the deck does not hold:
  the distance of the drc statement whose message names the rule and whose layers name the
  devices the library draws (nfet/pfet, their contacts): difftap.8 and difftap.9 (Magic:
  diff/tap.8, diff/tap.9), poly.4, poly.7, poly.8, licon.1 (as well), licon.5a, licon.5c,
  licon.8, licon.8a, licon.11, licon.14, licon.9 (Magic: "licon.9 + psdm.5a"); LU.2 and LU.3
  from their messages ("must be < 15.0um"); sdm.enc from the cifoutput that draws nsdm and psdm
  (diffusion and taps grown by that much).
Each comparison fails on its value moved by one grid step (0.005 um) either way
(test_each_rule_fails_one_grid_step_off).
"""
import math
import re

import pytest

from zucas import kit, tech
from zucas.cells import CELLS
from zucas.synth import build, tapcell
from zucas.tech import TEMPLATE as T

EPS = 1e-9
DECK, MAGIC, MAGIC_MSG, MAGIC_CIF = "deck", "magic", "magic message", "magic cifoutput"

SOURCES = {
    "difftap.1": [(DECK, ("difftap.1", "difftap.1_a"))],
    "difftap.3": [(DECK, ("difftap.3",))],
    "difftap.8": [(MAGIC, "diff/tap.8", ("pfet",))],
    "difftap.9": [(MAGIC, "diff/tap.9", ("nfet",))],
    "poly.1a": [(DECK, ("poly.1a",))],
    "poly.2": [(DECK, ("poly.2",))],
    "poly.4": [(MAGIC, "poly.4", ("*ndiff", "*pdiff"))],
    "poly.7": [(MAGIC, "poly.7", ("nfet", "pfet"))],
    "poly.8": [(MAGIC, "poly.8", ("allfetsstd",))],
    "licon.1": [(DECK, ("licon.3",)), (MAGIC, "licon.1", ("ndc/li", "pdc/li", "pc/li"))],
    "licon.2": [(DECK, ("licon.2",))],
    "licon.5a": [(MAGIC, "licon.5a", ("ndc/a", "pdc/a"))],
    "licon.5c": [(MAGIC, "licon.5c", ("ndc/a", "pdc/a"))],
    "licon.8": [(MAGIC, "licon.8", ("pc/a",))],
    "licon.8a": [(MAGIC, "licon.8a", ("pc/a",))],
    "licon.11": [(MAGIC, "licon.11", ("nfet", "pfet"))],
    "licon.14": [(MAGIC, "licon.14", ("pc",))],
    "licon.9": [(MAGIC, "licon.9 + psdm.5a", ("pc",))],
    "li.1": [(DECK, ("li.1",))],
    "li.3": [(DECK, ("li.3",))],
    "li.5": [(DECK, ("li.5",))],
    "ct.1": [(DECK, ("ct.1_a", "ct.1_b"))],
    "ct.2": [(DECK, ("ct.2",))],
    "m1.1": [(DECK, ("m1.1",))],
    "m1.2": [(DECK, ("m1.2",))],
    "m1.4": [(DECK, ("791_m1.4",))],
    "m1.5": [(DECK, ("m1.5",))],
    "via.1a": [(DECK, ("via.1a_a", "via.1a_b"))],
    "via.2": [(DECK, ("via.2",))],
    "m2.1": [(DECK, ("m2.1",))],
    "m2.2": [(DECK, ("m2.2",))],
    "m2.4": [(DECK, ("m2.4",))],
    "m2.5": [(DECK, ("m2.5",))],
    "nwell.1": [(DECK, ("nwell.1",))],
    "nwell.2a": [(DECK, ("nwell.2a",))],
    "LU.2": [(MAGIC_MSG, "LU.2", ("ptap_missing",))],
    "LU.3": [(MAGIC_MSG, "LU.3", ("ntap_missing",))],
    "nsdm.1": [(DECK, ("nsdm.1",))],
    "nsdm.2": [(DECK, ("nsdm.2",))],
    "psdm.1": [(DECK, ("psdm.1",))],
    "psdm.2": [(DECK, ("psdm.2",))],
    "sdm.enc": [(MAGIC_CIF, ("allnactivenontap", "allnactivetap", "allpactivenontap",
                             "allpactivetap"))],
}


def kit_file(*parts):
    p = kit.pdk_root(AssertionError).joinpath(kit.KIT, "libs.tech", *parts)
    assert p.is_file(), f"missing {p}: the rule comparison cannot run"
    return p


@pytest.fixture(scope="module")
def deck_text():
    return kit_file("klayout", "drc", "sky130A_mr.drc").read_text()


@pytest.fixture(scope="module")
def magic_text():
    return kit_file("magic", "sky130A.tech").read_text()


# --- the deck ---------------------------------------------------------------------------
OUTPUT = re.compile(r"""\.output\(\s*(["'])([^"']+)\1\s*,\s*(["'])([^"']*)\3\s*\)""")
DECIMAL = re.compile(r"(?<![\w.])\d*\.\d+(?![\w.])")


def deck_values(text, name):
    """Every value the deck gives the check `name`: the value of each `.output("name", "... :
    v um")` message, and the last decimal number before it on its line where there is one."""
    vals = []
    for line in text.splitlines():
        if line.lstrip().startswith("#"):
            continue
        for m in OUTPUT.finditer(line):
            if m.group(2) != name:
                continue
            msg = re.findall(r":\s*([0-9]*\.?[0-9]+)\s*um\b", m.group(4))
            if not msg:
                raise AssertionError(f"deck check {name}: no value in its message {m.group(4)!r}")
            vals.append(float(msg[-1]))
            code = DECIMAL.findall(line[:m.start()])
            if code:
                vals.append(float(code[-1]))
    return vals


# --- Magic's tech file ----------------------------------------------------------------------
def magic_drc_statements(text):
    """The drc section's statements (continued lines joined): (fields before the message, message)."""
    lines = text.splitlines()
    start = next(i for i, l in enumerate(lines) if l.strip() == "drc")
    end = next(i for i in range(start, len(lines)) if lines[i].strip() == "end")
    joined, cur = [], ""
    for l in lines[start + 1:end]:
        if l.strip().startswith("#"):
            continue
        if l.rstrip().endswith("\\"):
            cur += l.rstrip()[:-1] + " "
            continue
        joined.append(cur + l)
        cur = ""
    out = []
    for s in joined:
        m = re.match(r'([^"]*)"([^"]*)"', s)
        if m:
            out.append((m.group(1).split(), m.group(2)))
    return out


def magic_values(text, tag, tokens, from_message=False):
    """Values of the drc statements whose message names (tag) and whose layer fields name each
    token (each token must select at least one statement): the first integer field in nm, or
    with from_message the "< v um" of the message."""
    stmts = [s for s in magic_drc_statements(text) if f"({tag})" in s[1]]
    vals = []
    for tok in tokens:
        hit = [s for s in stmts if any(tok in f.split(",") for f in s[0][1:])]
        if not hit:
            raise AssertionError(f"Magic tech: no ({tag}) statement on {tok}")
        for fields, msg in hit:
            if from_message:
                m = re.search(r"<\s*([0-9.]+)\s*um", msg)
                assert m, f"Magic tech ({tag}): no value in {msg!r}"
                vals.append(float(m.group(1)))
            else:
                n = next((f for f in fields[1:] if f.isdigit()), None)
                assert n is not None, f"Magic tech ({tag}): no distance in {fields}"
                vals.append(int(n) / 1000)
    return vals


def magic_cif_values(text, layers):
    """The growth (nm -> um) of each `bloat-or <layer> * <n>` that draws nsdm/psdm."""
    vals = []
    for layer in layers:
        found = re.findall(r"^\s*bloat-or\s+" + re.escape(layer) + r"\s+\*\s+(\d+)\s", text, re.M)
        if not found:
            raise AssertionError(f"Magic tech cifoutput: no bloat-or {layer}")
        vals += [int(v) / 1000 for v in found]
    return vals


def kit_values(rule, deck_text, magic_text):
    vals = []
    for src in SOURCES[rule]:
        if src[0] == DECK:
            for name in src[1]:
                v = deck_values(deck_text, name)
                if not v:
                    raise AssertionError(f"deck has no check {name}")
                vals += v
        elif src[0] == MAGIC:
            vals += magic_values(magic_text, src[1], src[2])
        elif src[0] == MAGIC_MSG:
            vals += magic_values(magic_text, src[1], src[2], from_message=True)
        else:
            vals += magic_cif_values(magic_text, src[1])
    return vals


def compare(rules, deck_text, magic_text):
    """rule -> problem, for every rule of `rules` whose kit values are missing or differ."""
    problems = {}
    for rule, value in rules.items():
        if rule not in SOURCES:
            problems[rule] = "no kit source listed"
            continue
        try:
            vals = kit_values(rule, deck_text, magic_text)
        except (AssertionError, StopIteration) as e:
            problems[rule] = f"not found: {e}"
            continue
        bad = [v for v in vals if abs(v - value) > EPS]
        if bad:
            problems[rule] = f"tech.py {value} != kit {bad}"
    return problems


def test_every_rule_has_a_kit_source():
    assert set(SOURCES) == set(tech.RULES)


def test_every_rule_value_matches_the_kit(deck_text, magic_text):
    assert compare(tech.RULES, deck_text, magic_text) == {}


@pytest.mark.parametrize("rule", sorted(tech.RULES))
def test_each_rule_fails_one_grid_step_off(rule, deck_text, magic_text):
    for step in (tech.GRID_UM, -tech.GRID_UM):
        rules = dict(tech.RULES)
        rules[rule] = round(rules[rule] + step, 4)
        assert set(compare(rules, deck_text, magic_text)) == {rule}, (rule, step)


def test_a_rule_without_a_source_fails(deck_text, magic_text):
    assert "nokit.1" in compare({"nokit.1": 0.1}, deck_text, magic_text)


def test_damaged_deck_fails(deck_text, magic_text):
    # the m1.2 check removed; m2.2's message value changed; ct.2's check and message disagree
    lines = [l for l in deck_text.splitlines() if '"m1.2"' not in l]
    text = "\n".join(lines).replace('"m2.2 : min. m2 spacing : 0.14um"', '"m2.2 : min. m2 spacing : 0.145um"')
    text = text.replace("mcon.space(0.19,", "mcon.space(0.2,")
    assert text.count("0.145um") == 1 and "mcon.space(0.2," in text
    assert set(compare(tech.RULES, text, magic_text)) == {"m1.2", "m2.2", "ct.2"}
    assert compare(tech.RULES, "", magic_text).keys() >= {r for r, s in SOURCES.items()
                                                          if s[0][0] == DECK}


def test_damaged_magic_tech_fails(deck_text, magic_text):
    # licon.11's statements removed; poly.8's std-cell distance changed; the LU.2 message changed
    text = magic_text.replace('"Diffusion contact to gate < %d (licon.11)"', '"x"')
    text = text.replace("allfetsstd,allfetsspecial 130", "allfetsstd,allfetsspecial 135")
    text = text.replace("must be < 15.0um (LU.2)", "must be < 14.0um (LU.2)")
    text = text.replace("bloat-or allnactivenontap * 125", "bloat-or allnactivenontap * 130")
    assert set(compare(tech.RULES, deck_text, text)) == {"licon.11", "poly.8", "LU.2", "sdm.enc"}


# --- pitches and template -----------------------------------------------------------------
def test_pitch_equation_recomputed():
    R = tech.RULES
    # met1/mcon: S=0.14, E=0.03, C=0.17 -> 0.37 (the thesis's table 1 gives 0.37)
    assert tech.PITCH_M1_MCON == pytest.approx(tech.pitch(R["m1.2"], R["m1.4"], R["ct.1"]))
    assert tech.PITCH_M1_MCON == pytest.approx(0.37) == tech.THESIS_TABLE_1["P_m1"]
    assert tech.PITCH_M1_MCON_ADJ == pytest.approx(tech.pitch(R["m1.2"], R["m1.5"], R["ct.1"]))
    assert tech.PITCH_M1_MCON_ADJ == pytest.approx(0.43)
    # met2/via: S=0.14, E=0.055, C=0.15 -> 0.40; with the two-adjacent-edge enclosure 0.085 -> 0.46
    assert tech.PITCH_M2_VIA == pytest.approx(tech.pitch(R["m2.2"], R["m2.4"], R["via.1a"]))
    assert tech.PITCH_M2_VIA == pytest.approx(0.40)
    assert tech.PITCH_M2_VIA_ADJ == pytest.approx(tech.pitch(R["m2.2"], R["m2.5"], R["via.1a"]))
    assert tech.PITCH_M2_VIA_ADJ == pytest.approx(0.46) == tech.THESIS_TABLE_1["P_m2"]


def test_template_numbers_from_rules():
    R = tech.RULES
    assert T.height == pytest.approx(4.8) and tech.N_TRACKS == 12
    assert T.site_w == pytest.approx(0.46)
    # the fixed track pitch is not below the recomputed met1 pitch
    assert T.track_y_pitch >= tech.PITCH_M1_MCON
    # rails
    assert T.rail_li_w == pytest.approx(R["li.1"]) and T.rail_m1_w >= R["m1.1"]
    # diffusion to the row edge: poly end cap + half poly spacing
    assert T.ndiff_y0 == pytest.approx(R["poly.8"] + R["poly.2"] / 2)
    assert T.height - T.pdiff_y1 == pytest.approx(T.ndiff_y0)
    # nwell edge: ndiff keeps difftap.9, pdiff keeps difftap.8
    assert T.nwell_y0 - T.ndiff_y1_max >= R["difftap.9"] - EPS
    assert T.pdiff_y0_min - T.nwell_y0 >= R["difftap.8"] - EPS
    # nwells of rows mirrored about a VGND rail are 2 * nwell_y0 apart; one row's is wide enough
    assert 2 * T.nwell_y0 >= R["nwell.2a"] and T.height - T.nwell_y0 >= R["nwell.1"]
    # p diffusion keeps licon.9 from the licon of a gate pad on the track at 1.40
    assert T.tracks_y()[3] == pytest.approx(1.40)
    assert T.pdiff_y0_min - (1.40 + R["licon.1"] / 2) >= R["licon.9"] - EPS
    # contact columns: li1 over a licon (li.5) keeps li.3 from the li1 rails
    assert T.cut_y_min == pytest.approx(T.rail_li_w / 2 + R["li.3"] + R["li.5"])
    assert T.cut_y_max == pytest.approx(T.height - T.cut_y_min)
    # diffusion margin to the cell side: half of difftap.3, rounded up to the grid
    g = tech.GRID_UM
    assert T.diff_edge_margin == pytest.approx(math.ceil(R["difftap.3"] / 2 / g - EPS) * g)
    # implants: the tap's edge bands are at least the implant width (a band alone at a row
    # end); its split lies at least the implant spacing above the logic cells' (at the tap's
    # side its nsdm keeps nsdm.1 from theirs) and at least the implant width from each band;
    # each split keeps the implant enclosure from the diffusion on either side
    sdm = max(R[k] for k in ("nsdm.1", "nsdm.2", "psdm.1", "psdm.2"))
    assert T.tap_edge_implant >= sdm - EPS
    assert T.tap_implant_split_y - T.implant_split_y >= sdm - EPS
    assert T.tap_implant_split_y - T.tap_edge_implant >= sdm - EPS
    assert T.height - T.tap_edge_implant - T.tap_implant_split_y >= sdm - EPS
    assert T.implant_split_y - T.ndiff_y1_max >= R["sdm.enc"] - EPS
    assert T.pdiff_y0_min - T.implant_split_y >= R["sdm.enc"] - EPS
    # the thesis's inverter fits the template rows
    assert T.w_n_max >= 0.88 and T.w_p_max >= 2.81
    # taps
    assert T.tap_reach == R["LU.2"] == R["LU.3"]
    assert tech.TAP_MAX_SPACING == pytest.approx(2 * T.tap_reach)


def test_tap_cell_implants():
    """The tap cell: at each row edge a band of the logic cells' implant (nsdm at VGND, psdm at
    VPWR), tap_edge_implant tall; between them psdm over its p tap below tap_implant_split_y and
    nsdm over its n tap above, each tap the implant enclosure inside its own implant."""
    cell = next(c for c in CELLS if c.kind == "tap")
    _, w, L, _, props = tapcell.tap_layers(cell)
    split, band, H = (tech.du(v) for v in (T.tap_implant_split_y, T.tap_edge_implant, T.height))
    hints = dict(props)
    assert hints["MASKHINTS_NSDM"] == f"0 0 {w} {band} 0 {split} {w} {H - band}"
    assert hints["MASKHINTS_PSDM"] == f"0 {band} {w} {split} 0 {H - band} {w} {H}"
    # the logic cells' hints meet the row edges with the same implants as the tap's bands
    logic = dict(build.common_properties(w))
    assert logic["MASKHINTS_NSDM"].split()[1] == "0" and logic["MASKHINTS_PSDM"].split()[3] == str(H)
    enc = tech.du(tech.RULES["sdm.enc"])
    assert min(r[1] for r in L["psubdiff"]) - enc >= band
    assert max(r[3] for r in L["psubdiff"]) + enc <= split
    assert min(r[1] for r in L["nsubdiff"]) - enc >= split
    assert max(r[3] for r in L["nsubdiff"]) + enc <= H - band


def test_grid():
    assert tech.du(0.235) == 47
    with pytest.raises(ValueError):
        tech.du(0.2351)

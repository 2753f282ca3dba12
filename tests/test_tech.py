"""Template data: the pitch equation recomputed from the kit's rule values as the kit's KLayout
deck states them, and the template's numbers checked against the rules they come from."""
import os
import re

import pytest

from zucas import tech
from zucas.tech import TEMPLATE as T

DECK = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/drc/sky130A_mr.drc")


def deck_value(rule):
    """The value in um of a rule as printed in the deck's message, e.g. 'm1.2 : ... : 0.14um'."""
    text = open(DECK).read()
    m = re.search(r'"' + re.escape(rule) + r'\s*:[^"]*?:\s*([0-9.]+)\s*um', text)
    if not m:
        raise AssertionError(f"rule {rule} not found in {DECK}")
    return float(m.group(1))


@pytest.mark.parametrize("rule", ["ct.2", "m1.1", "m1.2", "m1.5", "via.2", "m2.1", "m2.2",
                                  "m2.4", "m2.5", "li.3", "poly.2"])
def test_rule_values_match_the_kit_deck(rule):
    assert tech.RULES[rule] == deck_value(rule)


def test_deck_present():
    assert os.path.isfile(DECK), "the kit's KLayout deck is missing: the rule check cannot run"


def test_pitch_equation_recomputed():
    # met1/mcon: S=0.14, E=0.03, C=0.17 -> 0.37 (the thesis's table 1 gives 0.37)
    assert tech.pitch(deck_value("m1.2"), 0.03, 0.17) == pytest.approx(0.37)
    assert tech.PITCH_M1_MCON == pytest.approx(0.37) == tech.THESIS_TABLE_1["P_m1"]
    # met2/via: S=0.14, E=0.055, C=0.15 -> 0.40; with the two-adjacent-edge enclosure 0.085 -> 0.46
    assert tech.PITCH_M2_VIA == pytest.approx(tech.pitch(deck_value("m2.2"), deck_value("m2.4"), 0.15)) == pytest.approx(0.40)
    assert tech.PITCH_M2_VIA_ADJ == pytest.approx(0.46) == tech.THESIS_TABLE_1["P_m2"]
    assert tech.PITCH_M1_MCON_ADJ == pytest.approx(0.43)


def test_template_numbers():
    assert T.height == pytest.approx(4.8) and tech.N_TRACKS == 12
    assert T.site_w == pytest.approx(0.46)
    # the fixed track pitch is not below the recomputed met1 pitch
    assert T.track_y_pitch >= tech.PITCH_M1_MCON
    # nwell edge: ndiff keeps difftap.9, pdiff keeps difftap.8
    assert T.nwell_y0 - T.ndiff_y1_max >= tech.RULES["difftap.9"] - 1e-9
    assert T.pdiff_y0_min - T.nwell_y0 >= tech.RULES["difftap.8"] - 1e-9
    # diffusion to the row edge: poly end cap + half poly spacing
    assert T.ndiff_y0 == pytest.approx(tech.RULES["poly.8"] + tech.RULES["poly.2"] / 2)
    assert T.height - T.pdiff_y1 == pytest.approx(T.ndiff_y0)
    # implants: logic and tap splits differ by at least the implant width rule (0.38)
    assert abs(T.implant_split_y - T.tap_implant_split_y) >= 0.38
    assert T.implant_split_y - T.ndiff_y1_max >= 0.125 and T.pdiff_y0_min - T.implant_split_y >= 0.125
    # the thesis's inverter fits the template rows
    assert T.w_n_max >= 0.88 and T.w_p_max >= 2.81
    assert tech.TAP_MAX_SPACING == pytest.approx(2 * tech.RULES["LU.2"])


def test_grid():
    assert tech.du(0.235) == 47
    with pytest.raises(ValueError):
        tech.du(0.2351)


def test_tap_reach_from_magic_tech():
    path = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/magic/sky130A.tech")
    text = open(path).read()
    for rule in ("LU.2", "LU.3"):
        m = re.search(r"must be < ([0-9.]+)um \(" + re.escape(rule) + r"\)", text)
        assert m, f"{rule} not found in the Magic tech file"
        assert float(m.group(1)) == tech.RULES[rule] == T.tap_reach

"""The block's SDC, derates, limits and corner-RC pairs against the specification, section 8.1.

The expected values are typed here from the specification's table (section 8.1), quoted
beside each; the SDC file (block/zucas_block.sdc) is parsed and compared. Each value moved
just off the specification's, on each side, must fail the comparison.
"""
import re

import pytest

from zucas.block import corners, sdc

# The specification, section 8.1:
# | clock | virtual clock `vclk`, period 5.0 ns (the block is combinational between its ports) |
SPEC_CLOCK = {"name": "vclk", "period": 5.0, "sources": []}
# | input and output delay | 0.5 ns each, relative to `vclk` |
SPEC_IO_DELAY = 0.5
# | input transition | 0.1 ns on every input |
SPEC_INPUT_TRANSITION = 0.1
# | output load | 0.05 pF on every output |
SPEC_OUTPUT_LOAD = 0.05
# | derates | `set_timing_derate -early 0.95`, `-late 1.05` |
SPEC_DERATE = {"early": 0.95, "late": 1.05}
# | limits | max transition 1.5 ns, max fanout 10, max capacitance from each output pin's
#   Liberty `max_capacitance` |
SPEC_MAX_TRANSITION = 1.5
SPEC_MAX_FANOUT = 10
# | corner <-> RC pairs | `tt_025C_1v80` <-> `rules.openrcx.sky130A.nom.calibre`;
#   `ss_100C_1v60` <-> `rules.openrcx.sky130A.max.calibre`;
#   `ff_n40C_1v95` <-> `rules.openrcx.sky130A.min.calibre` (all under
#   `$PDK_ROOT/sky130A/libs.tech/openlane/`) |
SPEC_CORNER_RC = {"tt_025C_1v80": "rules.openrcx.sky130A.nom.calibre",
                  "ss_100C_1v60": "rules.openrcx.sky130A.max.calibre",
                  "ff_n40C_1v95": "rules.openrcx.sky130A.min.calibre"}
# | checks | setup at `ss_100C_1v60`, hold at `ff_n40C_1v95`, both with the derates; no max
#   transition, fanout or capacitance violation at any corner |
SPEC_SETUP_CORNER = "ss_100C_1v60"
SPEC_HOLD_CORNER = "ff_n40C_1v95"


def compare(facts) -> list:
    """Differences between parsed SDC facts and the specification (empty = equal)."""
    bad = []

    def one(key):
        v = facts[key]
        if len(v) != 1:
            bad.append(f"{key}: {len(v)} commands, expected 1")
            return None
        return v[0]
    if facts["clocks"] != [SPEC_CLOCK]:
        bad.append(f"clock {facts['clocks']} != {SPEC_CLOCK}")
    for key, objs in (("input_delay", "[all_inputs]"), ("output_delay", "[all_outputs]")):
        d = one(key)
        if d and (d["value"] != SPEC_IO_DELAY or d["clock"] != "vclk" or d["objects"] != objs
                  or d["flags"]):
            bad.append(f"{key} {d}")
    for key, value, objs in (("input_transition", SPEC_INPUT_TRANSITION, "[all_inputs]"),
                             ("load", SPEC_OUTPUT_LOAD, "[all_outputs]"),
                             ("max_transition", SPEC_MAX_TRANSITION, "[current_design]"),
                             ("max_fanout", SPEC_MAX_FANOUT, "[current_design]")):
        d = one(key)
        if d and (d["value"] != value or d["objects"] != objs or d["flags"]):
            bad.append(f"{key} {d} != {value} on {objs}")
    got = {k: v["value"] for k, v in facts["derate"].items()}
    if got != SPEC_DERATE or any(v["flags"] for v in facts["derate"].values()):
        bad.append(f"derates {facts['derate']} != {SPEC_DERATE}")
    # max capacitance comes from the Liberty: a design-wide value would override it
    if facts["max_capacitance"]:
        bad.append(f"set_max_capacitance present: {facts['max_capacitance']}")
    return bad


def test_sdc_equals_specification():
    facts = sdc.read_sdc()
    assert compare(facts) == []


def compare_corners(corner_rc, setup_corner, hold_corner, limit_corners) -> list:
    """Differences between a corner assignment and the specification (empty = equal)."""
    bad = []
    if len(corner_rc) != len(SPEC_CORNER_RC) or dict(corner_rc) != SPEC_CORNER_RC:
        bad.append(f"corner <-> RC pairs {corner_rc} != {SPEC_CORNER_RC}")
    if setup_corner != SPEC_SETUP_CORNER:
        bad.append(f"setup corner {setup_corner} != {SPEC_SETUP_CORNER}")
    if hold_corner != SPEC_HOLD_CORNER:
        bad.append(f"hold corner {hold_corner} != {SPEC_HOLD_CORNER}")
    if sorted(limit_corners) != sorted(SPEC_CORNER_RC):
        bad.append(f"limit corners {limit_corners} != {sorted(SPEC_CORNER_RC)}")
    return bad


def test_corner_rc_pairs_equal_specification():
    assert compare_corners(corners.CORNER_RC, corners.SETUP_CORNER, corners.HOLD_CORNER,
                           corners.LIMIT_CORNERS) == []


def _swap_rc(a, b):
    rc = dict(corners.CORNER_RC)
    rc[a], rc[b] = rc[b], rc[a]
    return tuple(rc.items())


# each a corner assignment just off the specification's
OFF_CORNERS = [
    ("ss and ff RC rules swapped", dict(corner_rc=_swap_rc("ss_100C_1v60", "ff_n40C_1v95"))),
    ("tt and ss RC rules swapped", dict(corner_rc=_swap_rc("tt_025C_1v80", "ss_100C_1v60"))),
    ("a pair left out", dict(corner_rc=corners.CORNER_RC[:2])),
    ("a pair twice", dict(corner_rc=corners.CORNER_RC + corners.CORNER_RC[:1])),
    ("a pair with the nokit corner", dict(corner_rc=corners.CORNER_RC[:2] + (
        ("nokit_025C_1v80", "rules.openrcx.sky130A.min.calibre"),))),
    ("setup at ff", dict(setup_corner="ff_n40C_1v95")),
    ("setup at tt", dict(setup_corner="tt_025C_1v80")),
    ("hold at ss", dict(hold_corner="ss_100C_1v60")),
    ("hold at tt", dict(hold_corner="tt_025C_1v80")),
    ("setup and hold swapped", dict(setup_corner="ff_n40C_1v95", hold_corner="ss_100C_1v60")),
    ("limits at two corners", dict(limit_corners=("tt_025C_1v80", "ss_100C_1v60"))),
]


@pytest.mark.parametrize("label,change", OFF_CORNERS, ids=[x[0] for x in OFF_CORNERS])
def test_corner_assignment_off_specification_fails(label, change):
    args = dict(corner_rc=corners.CORNER_RC, setup_corner=corners.SETUP_CORNER,
                hold_corner=corners.HOLD_CORNER, limit_corners=corners.LIMIT_CORNERS)
    args.update(change)
    assert compare_corners(**args) != [], label


def test_rc_rules_files_exist():
    for corner in SPEC_CORNER_RC:
        p = corners.rc_rules(corner)
        assert p.is_file(), p
        assert p.name == SPEC_CORNER_RC[corner]


def test_rc_rules_unknown_corner_fails():
    with pytest.raises(KeyError):
        corners.rc_rules("tt_nokit")


# --- must fail: each value just off the specification, on each side -----------------------
TEXT = sdc.SDC_FILE.read_text()


def _sub(pattern, repl):
    new, n = re.subn(pattern, repl, TEXT, count=1, flags=re.M)
    assert n == 1, pattern
    return new


OFF_BY_ONE = [
    (r"-period 5\.0", "-period 4.999"), (r"-period 5\.0", "-period 5.001"),
    (r"^set_input_delay 0\.5", "set_input_delay 0.499"),
    (r"^set_input_delay 0\.5", "set_input_delay 0.501"),
    (r"^set_output_delay 0\.5", "set_output_delay 0.499"),
    (r"^set_output_delay 0\.5", "set_output_delay 0.501"),
    (r"^set_input_transition 0\.1", "set_input_transition 0.099"),
    (r"^set_input_transition 0\.1", "set_input_transition 0.101"),
    (r"^set_load 0\.05", "set_load 0.049"), (r"^set_load 0\.05", "set_load 0.051"),
    (r"-early 0\.95", "-early 0.949"), (r"-early 0\.95", "-early 0.951"),
    (r"-late 1\.05", "-late 1.049"), (r"-late 1\.05", "-late 1.051"),
    (r"^set_max_transition 1\.5", "set_max_transition 1.499"),
    (r"^set_max_transition 1\.5", "set_max_transition 1.501"),
    (r"^set_max_fanout 10", "set_max_fanout 9"), (r"^set_max_fanout 10", "set_max_fanout 11"),
    (r"-name vclk", "-name vclk2"),
    (r"^create_clock -name vclk -period 5\.0$", "create_clock -name vclk -period 5.0 [get_ports a]"),
    (r"-clock vclk \[all_inputs\]", "-clock vclk [all_outputs]"),
    (r"^set_load 0\.05 \[all_outputs\]", "set_load 0.05 [all_inputs]"),
    (r"-late 1\.05", "-late -cell_delay 1.05"),
    (r"^(set_max_fanout 10 \[current_design\])$", r"\1\nset_max_capacitance 0.2 [current_design]"),
    (r"^set_timing_derate -late 1\.05\n", ""),
    (r"^set_load 0\.05 \[all_outputs\]\n", ""),
    (r"^(set_load 0\.05 \[all_outputs\])$", r"\1\nset_load 0.05 [all_outputs]"),
]


@pytest.mark.parametrize("pattern,repl", OFF_BY_ONE)
def test_sdc_off_specification_fails(pattern, repl):
    facts = sdc.parse_sdc(_sub(pattern, repl))
    assert compare(facts) != []


@pytest.mark.parametrize("garble", [
    lambda t: t.replace("set_input_delay", "set_inptu_delay", 1),
    lambda t: t.replace("-period 5.0", "-period five", 1),
    lambda t: t.replace("[all_inputs]", "[all_inputs", 1),
    lambda t: t.replace("set_timing_derate -early 0.95", "set_timing_derate 0.95", 1),
    lambda t: t + "set_max_fanout\n",
])
def test_garbled_sdc_fails_to_parse(garble):
    with pytest.raises(sdc.SdcError):
        sdc.parse_sdc(garble(TEXT))


def test_missing_sdc_fails(tmp_path):
    with pytest.raises(sdc.SdcError):
        sdc.read_sdc(tmp_path / "none.sdc")


def test_empty_sdc_differs():
    assert compare(sdc.parse_sdc("")) != []

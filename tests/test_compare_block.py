"""The block row of the kit comparison (issue 7, part 3; issue 13, part 3;
zucas/compare/block.py and zucas/compare/kitblock.py): the block of the specification,
section 8 (adder, mux stage, and-or stage), of sky130_fd_sc_hd cells through the block flow's
modules, and the figures read back from OpenROAD's DEF and OpenSTA's reports.

The kit block is built and timed once for real (OpenROAD and OpenSTA, in a temp folder); its
reports are then damaged on copies, and each damage must fail the reader (never a zero, a skip
or a half-read figure). Every worst value is taken on unequal inputs in both orders. The kit
block's netlist is checked against the block's reference on every input vector, and wired as
our block's. Our block's own run goes through the same functions in `make compare`; here a row
of ours is made up only to test the Markdown section.
"""
import copy
import dataclasses
import re
from pathlib import Path

import pytest

from zucas.block import corners, netlist, pnr, sdc, taps
from zucas.char import libparse
from zucas.compare import CompareError, kitblock, kitlib
from zucas.compare import __main__ as cmpmain
from zucas.compare import block
from tooling import need

CORNERS = [c for c, _ in corners.CORNER_RC]
DENSITY = block.ACTIVITY / 5.0e-9          # the SDC's vclk is 5.0 ns


# --- the real run ---------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    need("openroad")
    need("sta")
    out = tmp_path_factory.mktemp("kitblock")
    s = kitblock.setup(out)
    routed = block.build(s, out)
    timed = block.time_block(s, routed, out)
    fig = block.figures("kit", s, routed, timed, out)
    return {"setup": s, "routed": routed, "timed": timed, "fig": fig, "out": out}


def _sta_kw(kit, corner):
    s = kit["setup"]
    return {"corner": corner, "outputs": list(s.block.outputs),
            "instances": {i: s.block.cells[c].name for i, c, _ in s.block.instances},
            "physical": {s.tap, *s.fillers}}


def _power_kw(kit):
    s = kit["setup"]
    return {"corner": block.POWER_CORNER, "inputs": list(s.block.inputs), "density": DENSITY,
            "physical": {s.tap, *s.fillers}}


# --- the kit block's netlist ----------------------------------------------------------------------
KIT_COUNT = {"xor2_1": 8, "maj3_1": 4, "and2_1": 3, "mux2_1": 4, "a21o_1": 1}


def test_kit_block_equals_the_reference_on_every_vector():
    b, _ = kitblock.kit_block()
    assert b.name == "kit_block"
    assert b.inputs == netlist.block().inputs and b.outputs == netlist.block().outputs
    n = 0
    for env in netlist.vectors(b):
        assert netlist.simulate(b, env) == netlist.block_reference(env), env
        n += 1
    assert n == 2 ** 11
    netlist.truth_check(b)


def _rewire(b, inst, pin, net):
    """Deliberate test damage: a copy of the block with one input pin of one instance moved."""
    insts = list(b.instances)
    i = [k for k, x in enumerate(insts) if x[0] == inst][0]
    name, cell, conns = insts[i]
    assert pin in dict(conns), (inst, pin)
    insts[i] = (name, cell, tuple((p, net if p == pin else n) for p, n in conns))
    return dataclasses.replace(b, instances=tuple(insts))


@pytest.mark.parametrize("inst,pin,net", [
    ("u_sx3", "B", "p3"),          # the sum's carry input fed by the bit's half sum
    ("u_mux2", "A0", "s[2]"),      # the mux's A0 fed by the sum, not a[2]
    ("u_mux1", "S", "en"),         # the mux's select fed by en
    ("u_ao", "A2", "c3"),          # the and-or's A2 fed by the carry into bit 3, not cout
    ("u_ao", "B1", "sel"),         # the and-or's B1 fed by sel
])
def test_a_miswired_kit_block_fails_the_function_check(inst, pin, net):
    bad = _rewire(kitblock.kit_block()[0], inst, pin, net)
    with pytest.raises(netlist.NetlistError):
        netlist.truth_check(bad)


def test_kit_block_wired_as_ours():
    """The kit block's mux and and-or stages are wired as our block's: the same pin of the
    same instance on the same signal (our nets s<i>, c4, y3 are the kit's s[i], cout, y[3];
    our complement pins have no kit counterpart)."""
    b, _ = kitblock.kit_block()
    ours = netlist.block()
    kit_conns = {x[0]: dict(x[2]) for x in b.instances}
    our_conns = {x[0]: dict(x[2]) for x in ours.instances}
    alias = {"c4": "cout", "y3": "y[3]", **{f"s{i}": f"s[{i}]" for i in range(4)}}
    for inst in [f"u_mux{i}" for i in range(4)] + ["u_ao"]:
        kc = kit_conns[inst]
        assert set(kc) == {p for p in our_conns[inst] if not p.endswith("_N")}
        for p, n in kc.items():
            if p == "X":
                continue
            assert alias.get(our_conns[inst][p], our_conns[inst][p]) == n, (inst, p)
    assert kit_conns["u_ao"] == {"A1": "y[3]", "A2": "cout", "B1": "en", "X": "z"}
    for i in range(4):
        assert kit_conns[f"u_mux{i}"] == {"A0": f"a[{i}]", "A1": f"s[{i}]", "S": "sel",
                                          "X": f"y[{i}]"}


def test_a_kit_cell_with_other_pins_is_refused():
    cells = kitblock.kit_cells()
    # deliberate test damage: the mux record with its select renamed
    cells["mux2_1"] = dataclasses.replace(cells["mux2_1"], inputs=("A0", "A1", "S0"))
    with pytest.raises(CompareError, match="mux2_1"):
        kitblock.block_of(cells, "B", "B")
    cells = kitblock.kit_cells()
    del cells["a21o_1"]
    with pytest.raises(CompareError, match="a21o_1"):
        kitblock.block_of(cells, "B", "B")


def test_kit_block_cells_and_no_inverter():
    b, fast = kitblock.kit_block()
    netlist.check(b)
    count = {}
    for _, short, _ in b.instances:
        count[short] = count.get(short, 0) + 1
    assert count == KIT_COUNT
    text = netlist.verilog(b)
    assert "sky130_fd_sc_hd__inv_1" not in text and "_n" not in text
    assert "module kit_block " in text and "z = (y[3] & cout) | en" in text
    # the late carry on the input the kit's tt Liberty shows fastest: B of both cells
    assert fast["xor2_1"][0] == "B" and fast["maj3_1"][0] == "B"
    for i in range(4):
        c = "cin" if i == 0 else f"c{i}"
        conns = {x[0]: dict(x[2]) for x in b.instances}
        assert conns[f"u_sx{i}"]["B"] == c and conns[f"u_maj{i}"]["B"] == c


def _cell(arcs):
    """A made-up Liberty cell: arcs {pin: (rise, fall)}, one constant table each."""
    idx = 'index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02");'

    def tab(v):
        return f'{idx} values ("{v}, {v}", "{v}, {v}");'
    pins = "".join(f'pin ("{p}") {{ direction : "input"; }}\n' for p in arcs)
    timing = "".join(
        f'timing () {{ related_pin : "{p}"; timing_sense : "positive_unate"; '
        f'cell_rise ("t") {{ {tab(r)} }} cell_fall ("t") {{ {tab(f)} }} }}\n'
        for p, (r, f) in arcs.items())
    text = (f'library ("x") {{ cell ("c") {{ {pins} pin ("X") {{ direction : "output"; '
            f'function : "A&B"; {timing} }} }} }}')
    group = libparse.cells(libparse.parse_text(text))["c"]
    return kitlib.KitCell("c", tuple(arcs), ("X",), {"X": "A&B"}, group)


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_fastest_input_is_the_least_worst_delay_both_orders(order):
    vals = {"A": (0.2, 0.5), "B": (0.4, 0.3)}       # worst: A 0.5, B 0.4 -> B is fastest
    pin, wins, n = kitblock.fastest_input(_cell({p: vals[p] for p in order}))
    assert (pin, wins, n) == ("B", 4, 4)
    # the greater of rise and fall decides, not the lesser (B's lesser 0.3 > A's lesser 0.2)
    vals = {"A": (0.2, 0.35), "B": (0.36, 0.1)}     # worst: A 0.35, B 0.36 -> A
    assert kitblock.fastest_input(_cell({p: vals[p] for p in order}))[0] == "A"


def test_fastest_input_tie_fails():
    with pytest.raises(CompareError):
        kitblock.fastest_input(_cell({"A": (0.2, 0.5), "B": (0.5, 0.2)}))


# --- the kit flow's platform settings -------------------------------------------------------------
def test_platform_settings_are_the_kit_flows():
    p = kitblock.platform()
    assert p["site"] == "unithd"
    assert p["tap"] == "sky130_fd_sc_hd__tapvpwrvgnd_1"
    assert p["tap_distance"] == 14.0
    assert p["fillers"] == [f"sky130_fd_sc_hd__fill_{n}" for n in (1, 2, 4, 8)]
    assert p["rail_w"] == 0.48
    assert p["tracks"]["met1"] == (0.17, 0.34, 0.17, 0.34)
    assert p["tracks"]["li1"] == (0.23, 0.46, 0.17, 0.34)


@pytest.mark.parametrize("fn,text", [
    (kitblock.parse_tracks, ""),
    (kitblock.parse_tracks, "make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17\n"),
    (kitblock.parse_tracks, "make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 "
                            "-y_pitch 0.34\nmake_tracks met1 -x_offset 0.17 -x_pitch 0.34 "
                            "-y_offset 0.17 -y_pitch 0.34\n"),
    (kitblock.parse_tracks, "source other.tcl\n"),
    (kitblock.parse_tap_distance, 'tapcell -tapcell_master "x"\n'),
    (kitblock.parse_tap_distance, "tapcell -distance 14 -distance 15\n"),
    (kitblock.parse_tap_distance, "# no command\n"),
    (kitblock.parse_rail_width, "add_pdn_stripe -grid g -layer {met4} -width {1.6} -pitch {27}\n"),
    (lambda t: kitblock.parse_make_var(t, "TAP_CELL_NAME"), "export TAP_CELL_NAME += x\n"),
    (lambda t: kitblock.parse_make_var(t, "TAP_CELL_NAME"), "export FILL_CELLS = x\n"),
    (lambda t: kitblock.parse_make_var(t, "TAP_CELL_NAME"),
     "export TAP_CELL_NAME = x\nexport TAP_CELL_NAME = y\n"),
])
def test_garbled_platform_files_fail(fn, text):
    with pytest.raises(CompareError):
        fn(text)


def test_missing_platform_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(CompareError):
        kitblock.platform()
    monkeypatch.delenv("FLOW_HOME")
    with pytest.raises(CompareError):
        kitblock.platform()


# --- the same flow, SDC and RC rules --------------------------------------------------------------
def test_kit_block_ran_the_block_flow(kit):
    s, r, out = kit["setup"], kit["routed"], kit["out"]
    assert s.sdc == sdc.SDC_FILE
    assert sorted(r["spef"]) == sorted(CORNERS)
    for c in CORNERS:
        assert f"ZUCAS_PNR_SPEF {c}" in r["log"].read_text()
    cfg = (out / "pnr_config.tcl").read_text()
    for c, rules in corners.CORNER_RC:
        assert f"{c} {corners.rc_rules(c)}" in cfg and rules in cfg
    macros = s.lef["macros"]
    area = sum(macros[m]["size"][0] * macros[m]["size"][1] for m in s.instance_masters)
    fp = pnr.floorplan(area, 0.46, 2.72, macros[s.tap]["size"][0], 14.0)
    assert r["floorplan"] == fp
    for c in CORNERS:
        text = (out / f"sta_config_{c}.tcl").read_text()
        assert f"set sdc {sdc.SDC_FILE}" in text and f"sky130_fd_sc_hd__{c}.lib" in text
    widths = {m: v["size"][0] for m, v in macros.items()}
    problems, summary = taps.check_file(r["def"], s.tap, widths)
    assert not problems and summary["rows_with_inside_tap"]


def test_kit_figures_read(kit):
    f = kit["fig"]
    assert f.masters == {f"sky130_fd_sc_hd__{s}": n for s, n in KIT_COUNT.items()}
    assert f.core == tuple(kit["routed"]["floorplan"]["core"])
    assert f.core_area == pytest.approx((f.core[2] - f.core[0]) * (f.core[3] - f.core[1]))
    assert f.cell_area > 0 and f.core_area > f.cell_area + f.taps[1]
    assert sorted(f.setup) == sorted(CORNERS) and sorted(f.hold) == sorted(CORNERS)
    for c in CORNERS:
        assert f.setup[c]["end"] in kit["setup"].block.outputs
        assert f.setup[c]["slack"] == pytest.approx(f.setup[c]["required"] - f.setup[c]["arrival"],
                                                    abs=2e-4)
    assert f.power["total"] > 0 and f.power["switching"] > 0


# --- core area from the DEF -----------------------------------------------------------------------
def test_core_read_from_the_def(kit):
    text = Path(kit["routed"]["def"]).read_text()
    fp = kit["routed"]["floorplan"]["core"]
    got = block.read_core(text, 2.72, fp)
    assert got["core"] == tuple(fp) and got["rows"] == kit["routed"]["floorplan"]["rows"]


def test_damaged_def_fails(kit):
    text = Path(kit["routed"]["def"]).read_text()
    fp = kit["routed"]["floorplan"]["core"]
    rows = re.findall(r"^ROW .*\n", text, re.M)
    assert len(rows) >= 3
    damages = {
        "no UNITS line": re.sub(r"^UNITS .*\n", "", text, flags=re.M),
        "no ROW lines": re.sub(r"^ROW .*\n", "", text, flags=re.M),
        "a middle row removed": text.replace(rows[1], "", 1),
        "a row shortened": text.replace(
            rows[0], re.sub(r"DO (\d+)", lambda m: f"DO {int(m.group(1)) - 1}", rows[0]), 1),
        "empty": "",
    }
    for label, bad in damages.items():
        assert bad != text, label
        with pytest.raises(CompareError):
            block.read_core(bad, 2.72, fp)
    with pytest.raises(CompareError):        # not the box the floorplan asked for
        block.read_core(text, 2.72, (fp[0], fp[1], fp[2] + 0.46, fp[3]))
    with pytest.raises(CompareError):        # rows stacked by another height
        block.read_core(text, 4.8, None)


# --- STA reports ----------------------------------------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
def test_sta_report_reads(kit, corner):
    got = block.read_sta(kit["timed"]["sta"][corner], **_sta_kw(kit, corner))
    assert got["setup"] == kit["fig"].setup[corner] and got["hold"] == kit["fig"].hold[corner]


def _sta_damages(text, corner, inst):
    """Deliberate test damage to copies of a real STA report: (label, damaged text)."""
    lines = text.splitlines()
    out = [("truncated at half", "\n".join(lines[:len(lines) // 2])),
           ("last line cut", "\n".join(lines[:-1])),
           ("empty", ""),
           ("garbled slack", re.sub(r"(\d+\.\d+)(\s+slack \((MET|VIOLATED)\))", r"\1x\2", text,
                                    count=1)),
           ("garbled arrival", re.sub(r"(\d+\.\d+)(\s+data arrival time)", r"\1?\2", text,
                                      count=1)),
           ("a stray tool message", text.replace(
               "ZUCAS_SECTION link\n", "Warning 1: something else\nZUCAS_SECTION link\n", 1)),
           ("a netlist instance unlinked", text.replace(f"LINKED {inst} ", f"UNLINKED {inst} ", 1)),
           ("link count wrong", re.sub(r"INSTANCES (\d+)",
                                       lambda m: f"INSTANCES {int(m.group(1)) + 1}", text,
                                       count=1)),
           ("no SPEF", re.sub(rf"^SPEF {corner} \S+$", f"NONE {corner}", text, count=1,
                              flags=re.M)),
           ("an endpoint's path removed", _drop_path(text, f"setup {corner}")),
           ("a hold endpoint's path removed", _drop_path(text, f"hold {corner}")),
           ("a count garbled", text.replace("hold_violations", "hold_violatoins", 1)),
           ("section end removed", text.replace(f"ZUCAS_END limits {corner}\n", "", 1))]
    for sec in ("lib_cells", "link", "parasitics", "check_setup", f"setup {corner}",
                f"hold {corner}", f"limits {corner}", f"counts {corner}"):
        pat = rf"^ZUCAS_SECTION {re.escape(sec)}\n.*?^ZUCAS_END {re.escape(sec)}\n"
        new, n = re.subn(pat, "", text, count=1, flags=re.M | re.S)
        assert n == 1, sec
        out.append((f"section {sec} removed", new))
    out.append(("another corner's name", text.replace(f"ZUCAS_SECTION setup {corner}\n",
                                                      "ZUCAS_SECTION setup nokit\n", 1)
                .replace(f"ZUCAS_END setup {corner}\n", "ZUCAS_END setup nokit\n", 1)))
    return out


def _path_spans(text, section):
    pat = rf"(^ZUCAS_SECTION {re.escape(section)}\n)(.*?)(^ZUCAS_END {re.escape(section)}\n)"
    m = re.search(pat, text, re.M | re.S)
    assert m, section
    body = m.group(2)
    starts = [x.start() for x in re.finditer(r"^Startpoint: ", body, re.M)] + [len(body)]
    return m.start(2), body, list(zip(starts, starts[1:]))


def _drop_path(text, section):
    off, body, spans = _path_spans(text, section)
    a, b = spans[-1]
    return text[:off + a] + text[off + b:]


def _set_slack(text, section, new_slack, state, index):
    """Deliberate test damage: path `index` of a section gets the given slack; its required
    time moves with it, so that the report stays self-consistent."""
    off, body, spans = _path_spans(text, section)
    a, b = spans[index]
    path = body[a:b]
    arr = float(re.search(r"^\s+(-?[\d.]+)\s+data arrival time", path, re.M).group(1))
    req = arr + new_slack if section.startswith("setup") else arr - new_slack
    path2 = re.sub(r"^(\s+)(-?[\d.]+)(\s+data required time)",
                   lambda m: f"{m.group(1)}{req:.4f}{m.group(3)}", path, count=2, flags=re.M)
    path2 = re.sub(r"^(\s+)(-?[\d.]+)(\s+)slack \((MET|VIOLATED)\)",
                   lambda m: f"{m.group(1)}{new_slack:.4f}{m.group(3)}slack ({state})",
                   path2, count=1, flags=re.M)
    return text[:off + a] + path2 + text[off + b:]


def _end_of(text, section, index):
    off, body, spans = _path_spans(text, section)
    a, b = spans[index]
    return re.search(r"^Endpoint: (\S+)", body[a:b], re.M).group(1)


@pytest.mark.parametrize("corner", CORNERS)
def test_damaged_sta_report_fails(kit, corner):
    text = kit["timed"]["sta"][corner]
    kw = _sta_kw(kit, corner)
    block.read_sta(text, **kw)
    for label, bad in _sta_damages(text, corner, "u_maj0"):
        assert bad != text, label
        with pytest.raises(CompareError):
            block.read_sta(bad, **kw)
            pytest.fail(f"not caught: {label}")


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("key", ["setup", "hold"])
def test_negative_slack_labelled_met_fails(kit, corner, key):
    text = kit["timed"]["sta"][corner]
    kw = _sta_kw(kit, corner)
    # every other path far from zero, so that path 0 is the worst (the kit block's own worst
    # setup slack at ss is below zero)
    for k in range(1, len(_path_spans(text, f"{key} {corner}")[2])):
        text = _set_slack(text, f"{key} {corner}", 9.0, "MET", k)
    # just past zero each side: -0.0001 VIOLATED is read (a figure, not an error) ...
    got = block.read_sta(_set_slack(text, f"{key} {corner}", -0.0001, "VIOLATED", 0), **kw)
    assert got[key]["slack"] == -0.0001 and key in got["failing"]
    got = block.read_sta(_set_slack(text, f"{key} {corner}", 0.0, "MET", 0), **kw)
    assert got[key]["slack"] == 0.0
    # ... and a report whose label contradicts its slack is not
    for slack, state in ((-0.0001, "MET"), (0.0001, "VIOLATED")):
        with pytest.raises(CompareError):
            block.read_sta(_set_slack(text, f"{key} {corner}", slack, state, 0), **kw)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("key", ["setup", "hold"])
@pytest.mark.parametrize("pair", [(1.0, 2.0), (2.0, 1.0), (-0.5, 0.3), (0.3, -0.5)])
def test_worst_path_is_the_least_slack_in_either_order(kit, corner, key, pair):
    text = kit["timed"]["sta"][corner]
    section = f"{key} {corner}"
    assert len(_path_spans(text, section)[2]) >= 2
    # every other path far from the two, so that one of these two is the worst
    n = len(_path_spans(text, section)[2])
    for k in range(2, n):
        text = _set_slack(text, section, 9.0, "MET", k)
    first, second = pair
    t = _set_slack(_set_slack(text, section, first, "MET" if first >= 0 else "VIOLATED", 0),
                   section, second, "MET" if second >= 0 else "VIOLATED", 1)
    got = block.read_sta(t, **_sta_kw(kit, corner))[key]
    least = 0 if first < second else 1
    assert got["slack"] == min(pair)
    assert got["end"] == _end_of(t, section, least)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_path_function_both_orders(order):
    a = {"slack": 0.2, "end": "s[0]"}
    b = {"slack": -0.1, "end": "cout"}
    paths = [a, b] if order == 0 else [b, a]
    assert block.worst_path(paths) is b
    with pytest.raises(CompareError):
        block.worst_path([])


# --- power ----------------------------------------------------------------------------------------
def test_power_report_reads(kit):
    p = block.read_power(kit["timed"]["power"], **_power_kw(kit))
    assert p == kit["fig"].power
    assert p["total"] == pytest.approx(p["internal"] + p["switching"] + p["leakage"], rel=1e-4)


def _power_damages(text):
    corner = block.POWER_CORNER
    tot = re.search(r'"Total": \{\s*"internal": (\S+),', text)
    assert tot
    out = [("truncated at half", text[:len(text) // 2]),
           ("end marker removed", text.replace("ZUCAS_POWER_DONE", "", 1)),
           ("empty", ""),
           ("json garbled", text.replace('"Total": {', '"Total": {{', 1)),
           ("a group removed", re.sub(r'"Pad": \{[^}]*\},\s*', "", text, count=1)),
           ("total internal changed", text[:tot.start(1)] + "9.9e-04" + text[tot.end(1):]),
           ("an activity line garbled", re.sub(r"^ACTIVITY (\S+) (\S+) (\S+)",
                                               r"ACTIVITY \1 \2 x\3", text, count=1, flags=re.M)),
           ("another activity", re.sub(r"^(ACTIVITY \S+ \S+ )2\.00000e\+07", r"\g<1>4.00000e+07",
                                       text, count=1, flags=re.M)),
           ("an input's activity missing", re.sub(r"^ACTIVITY cin .*\n", "", text, flags=re.M)),
           ("a stray tool message", text.replace("ZUCAS_SECTION activity\n",
                                                 "Error: oops\nZUCAS_SECTION activity\n", 1))]
    for sec in ("activity", f"power {corner}"):
        pat = rf"^ZUCAS_SECTION {re.escape(sec)}\n.*?^ZUCAS_END {re.escape(sec)}\n"
        new, n = re.subn(pat, "", text, count=1, flags=re.M | re.S)
        assert n == 1, sec
        out.append((f"section {sec} removed", new))
    zero = re.sub(r'("(?:internal|switching|leakage|total)": )[-+\d.e]+', r"\g<1>0.000000e+00",
                  text)
    out.append(("all power zero", zero))
    return out


def test_damaged_power_report_fails(kit):
    text = kit["timed"]["power"]
    kw = _power_kw(kit)
    block.read_power(text, **kw)
    for label, bad in _power_damages(text):
        assert bad != text, label
        with pytest.raises(CompareError):
            block.read_power(bad, **kw)
            pytest.fail(f"not caught: {label}")


def test_power_of_another_activity_fails(kit):
    kw = dict(_power_kw(kit), density=DENSITY * 1.01)
    with pytest.raises(CompareError):
        block.read_power(kit["timed"]["power"], **kw)


# --- the Markdown section -------------------------------------------------------------------------
def _ours_made_up(kit_fig, ss_slack):
    """A row of ours for the section's tests only (made-up figures)."""
    f = copy.deepcopy(kit_fig)
    f.label, f.top = "ours", "zucas_block"
    f.masters = {"zucas12t__inv_1": 9, "zucas12t__dcvs_xor2_1": 8}
    f.setup[corners.SETUP_CORNER] = dict(f.setup[corners.SETUP_CORNER], slack=ss_slack)
    f.files = {k: v.replace("kit_block", "zucas_block") for k, v in f.files.items()}
    return f


SETTINGS = {lab: {"site": "s", "row_h": 2.72, "tap": "t", "tap_distance": 14.0, "fillers": ["f"],
                  "rail_w": 0.48, "tracks": "x"} for lab in ("ours", "kit")}


def _section(ours, kitf, fast=None):
    return "\n".join(block.section(ours, kitf, fast or {"xor2_1": ("B", 49, 49)},
                                   commit="abc1234", command="python -m zucas.compare --x",
                                   versions={"openroad": "26Q2", "sta": "3.1.0"},
                                   settings=SETTINGS))


@pytest.mark.parametrize("ss_slack,word", [(0.0, "meets"), (-0.0001, "does not meet")])
def test_section_says_whether_each_block_meets_5ns_at_ss(kit, ss_slack, word):
    kitf = kit["fig"]
    ours = _ours_made_up(kitf, ss_slack)
    text = _section(ours, kitf)
    assert f"Our block (zucas_block) {word} the 5.0 ns period at ss_100C_1v60" in text
    kit_word = "meets" if kitf.setup[corners.SETUP_CORNER]["slack"] >= 0 else "does not meet"
    assert f"The kit-cell block (kit_block) {kit_word} the 5.0 ns period" in text
    assert "commit abc1234" in text and "`python -m zucas.compare --x`" in text
    assert "`inv_1` is not used" in text
    rows = [l for l in text.splitlines() if l.startswith("| zucas_block ") or
            l.startswith("| kit_block ")]
    assert len(rows) == 2
    assert rows[0].rstrip().endswith("| yes |" if ss_slack >= 0 else "| no |")
    assert "set_power_activity -input -activity 0.1 -duty 0.5" in text


@pytest.mark.parametrize("drop", ["setup ss", "setup tt", "hold ff", "power"])
def test_section_refuses_a_missing_figure(kit, drop):
    kitf = kit["fig"]
    ours = _ours_made_up(kitf, 0.1)
    if drop == "setup ss":
        del ours.setup["ss_100C_1v60"]
    elif drop == "setup tt":
        del ours.setup["tt_025C_1v80"]
    elif drop == "hold ff":
        del ours.hold["ff_n40C_1v95"]
    else:
        ours.power = None
    with pytest.raises(CompareError):
        _section(ours, kitf)


def test_make_compare_adds_the_block_section(monkeypatch):
    seen = {}

    def fake(out, work, gds, mag, cells, command, block=None):
        seen["block"] = block
    monkeypatch.setattr(cmpmain, "compare", fake)
    assert cmpmain.main(["--out", "x.md", "--work", "w"]) == 0
    assert seen["block"] == {"lef": "library/lef", "lib": "library/lib"}


def test_our_block_missing_a_corner_fails(kit, tmp_path):
    """Only the tt Liberty of ours: not timed at ss and ff, which is a failure."""
    s = copy.copy(kit["setup"])
    s.libs = [x for x in s.libs if x[0] == "tt_025C_1v80"]
    with pytest.raises(CompareError):
        block.time_block(s, kit["routed"], tmp_path)


def test_our_block_without_every_corner_fails_before_placement(kit, tmp_path, monkeypatch):
    """A Liberty missing for one of ours' corners fails the comparison before OpenROAD runs."""
    s = copy.copy(kit["setup"])
    s.missing_corners = [("ss_100C_1v60", tmp_path / "none.lib")]
    monkeypatch.setattr(block.flow, "project_setup", lambda *a, **k: s)

    def no_build(*a, **k):
        raise AssertionError("placed and routed although a corner has no Liberty")
    monkeypatch.setattr(block, "build", no_build)
    with pytest.raises(CompareError, match="every corner"):
        block.blocks(tmp_path, log=lambda *_: None)

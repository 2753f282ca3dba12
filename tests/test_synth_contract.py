"""The synthesiser's input contract and command line (the specification, section 5; issue 5,
section 2): `python3 -m zucas.synth NETLIST --out DIR`.

Each refusal of section 5's list has its own test, on bad netlists in tests/cases/contract/:
the message is one line naming the problem, the file and the device or net; the command exits
non-zero without a traceback and writes nothing (DIR absent, or unchanged if it existed).
Numeric limits are tested one grid step past them on each side.
"""
import os
import re
import sys

import pytest

from zucas import guard
from zucas.cells import BY_SHORT
from zucas.char import boolexpr
from zucas.synth import build, contract, s1_parse, s2_merge, s3_fold
from zucas.synth import __main__ as cli
from zucas.synth.acceptance import synth_guard
from zucas.tech import TEMPLATE as T

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "contract")
AND2 = os.path.join(ROOT, "cells", "dcvs_and2_1.spice")


def case(name):
    path = os.path.join(CASES, name)
    assert os.path.isfile(path), f"missing test case {path}"
    return path


def run_cli(*args):
    """The synthesiser's command on args[0] (a netlist), under the synthesis hang guard."""
    env = dict(os.environ, PYTHONPATH=ROOT)
    return guard.run([sys.executable, "-m", "zucas.synth", *args], synth_guard(args[0]),
                     capture_output=True, text=True, env=env, cwd=ROOT)


def tree_state(folder):
    """Every file and folder under `folder` with its bytes, to show nothing changed."""
    out = {}
    for root, dirs, files in os.walk(folder):
        for d in dirs:
            out[os.path.relpath(os.path.join(root, d), folder)] = None
        for f in files:
            p = os.path.join(root, f)
            with open(p, "rb") as fh:
                out[os.path.relpath(p, folder)] = fh.read()
    return out


def refused(tmp_path, name, problem, names):
    """`name` (in tests/cases/contract) is refused: read_dcvs raises InputError whose one-line
    message matches `problem` and names the file and each of `names`; the CLI exits non-zero with
    that one line and no traceback, writes no DIR that did not exist, and leaves one that did
    unchanged."""
    path = case(name)
    tmp_path.mkdir(parents=True, exist_ok=True)
    text = open(path).read()
    assert "Deliberate bad input" in text.splitlines()[0], f"{name}: header must say it is a bad input"
    with pytest.raises(contract.InputError) as e:
        contract.read_dcvs(path)
    msg = str(e.value)
    assert "\n" not in msg and msg.startswith(path), msg
    assert re.search(problem, msg), f"{msg!r} does not name the problem {problem!r}"
    for n in names:
        assert re.search(r"(?<![\w/])" + re.escape(n) + r"(?![\w/])", msg), f"{msg!r} does not name {n}"

    # CLI, DIR absent (nested two deep): nothing may appear in tmp_path
    work = tmp_path / "absent"
    work.mkdir()
    r = run_cli(path, "--out", str(work / "out" / "cell"))
    assert r.returncode != 0, r.stdout
    assert "Traceback" not in r.stderr and r.stdout == ""
    assert r.stderr.strip() == msg and r.stderr.count("\n") == 1, r.stderr
    assert os.listdir(work) == [], os.listdir(work)

    # CLI, DIR present with a file in it: unchanged
    out = tmp_path / "present"
    out.mkdir()
    (out / "keep.txt").write_text("keep\n")
    before = tree_state(out)
    r = run_cli(path, "--out", str(out))
    assert r.returncode != 0 and "Traceback" not in r.stderr and r.stderr.strip() == msg
    assert tree_state(out) == before


def accepted(name):
    path = case(name) if not os.path.isabs(name) else name
    if path.startswith(CASES):
        assert open(path).readline().startswith("* Good input"), f"{name}: header must say good input"
    cell, nl = contract.read_dcvs(path)
    assert cell.name == nl.name and cell.ports == nl.ports and cell.outputs == ("X", "X_N")
    return cell, nl


def same_function(fa, fb, pairs):
    ta, tb = boolexpr.parse(fa), boolexpr.parse(fb)
    for v in s2_merge.input_vectors([t for t, _ in pairs], ()):
        if boolexpr.evaluate(ta, v) != boolexpr.evaluate(tb, v):
            return False
    return True


# --- the specification, section 5: each refusal ------------------------------------------
def test_refuses_syntax_error(tmp_path):
    refused(tmp_path, "syntax_error.spice", r"syntax error.*w=0,88", ["XNB"])


def test_refuses_model_other_than_the_kit_fets(tmp_path):
    refused(tmp_path, "model_nokit.spice", r"model.*nokit_nfet", ["XNB", "nokit_nfet"])


@pytest.mark.parametrize("name, problem, dev", [
    ("w_off_grid.spice", r"W = 0\.883 um is off the 0\.005 um grid", "XNB"),
    ("l_off_grid.spice", r"L = 0\.152 um is off the 0\.005 um grid", "XNA"),
    ("w_0p415.spice", r"W = 0\.415 um is below the kit's least transistor width 0\.42", "XNB"),
    ("l_0p145.spice", r"L = 0\.145 um is below the kit's least gate length 0\.15", "XNA"),
    ("l_0p155.spice", r"L = 0\.155 um; the synthesiser draws every gate at L = 0\.15", "XNA"),
    ("fold_n_7p405.spice", r"W = 7\.405 um folds into 9 fingers.*at most 8", "XNA"),
    ("fold_p_22p485.spice", r"W = 22\.485 um folds into 9 fingers.*at most 8", "XPX"),
])
def test_refuses_length_or_width_off_grid_or_outside_rules(tmp_path, name, problem, dev):
    refused(tmp_path, name, problem, [dev])


@pytest.mark.parametrize("name, problem, nets", [
    ("floating_node.spice", r"floating node n9: on one device terminal only", ["n9", "XN9"]),
    ("undriven_node.spice", r"undriven nodes n5, n6: no path joins them", ["n5", "n6"]),
])
def test_refuses_floating_or_undriven_node(tmp_path, name, problem, nets):
    refused(tmp_path, name, problem, nets)


def test_refuses_names_that_differ_only_in_letter_case(tmp_path):
    # a syntax error in SPICE's terms: b and B are one net to SPICE and netgen
    refused(tmp_path, "name_case_clash.spice", r"nets (B and b|b and B) differ only in letter case", ["b", "B"])


@pytest.mark.parametrize("name, problem, names", [
    ("gate_not_input.spice", r"gate X is not an input", ["XNB", "X"]),
    # not in section 5's words: a tree joining a port other than X, X_N, VGND by diffusion
    ("tree_diffusion_on_port.spice", r"source on port A; tree diffusion joins only", ["XNB", "A"]),
])
def test_refuses_tree_device_whose_gate_is_not_an_input(tmp_path, name, problem, names):
    refused(tmp_path, name, problem, names)


@pytest.mark.parametrize("name, problem, names", [
    ("loads_diode.spice", r"not cross-coupled", ["XPX"]),
    ("loads_three.spice", r"3 pfets.*exactly two", ["XP3"]),
    ("loads_source.spice", r"source on neither terminal VPWR", ["XPX", "VGND"]),
    ("loads_same_output.spice", r"both drive X", ["XPX", "XPXN", "X_N"]),
])
def test_refuses_loads_not_two_cross_coupled_pfets(tmp_path, name, problem, names):
    refused(tmp_path, name, problem, names)


@pytest.mark.parametrize("name, problem, names", [
    ("body_nfet.spice", r"nfet body on VGND, not VNB", ["XNB", "VGND"]),
    ("body_pfet.spice", r"pfet body on VPWR, not VPB", ["XPX", "VPWR"]),
])
def test_refuses_body_not_on_vnb_or_vpb(tmp_path, name, problem, names):
    refused(tmp_path, name, problem, names)


@pytest.mark.parametrize("name, problem", [
    ("not_complementary_neither.spice", r"not complementary: at A=0 B=1 neither X nor X_N"),
    ("not_complementary_both.spice", r"not complementary: at A=1 B=1 both X and X_N"),
])
def test_refuses_trees_not_complementary(tmp_path, name, problem):
    refused(tmp_path, name, problem, ["X", "X_N"])


@pytest.mark.parametrize("name, problem, names", [
    ("port_missing.spice", r"missing port VPB", ["VPB"]),
    ("port_extra.spice", r"extra port EN", ["EN"]),
    ("port_no_complement.spice", r"input port B has no complement port B_N", ["B", "B_N"]),
    ("port_extra_pair.spice", r"extra input pair C and C_N: gates no device", ["C", "C_N"]),
    ("function_ignores_pair.spice", r"extra input pair C and C_N: the function of X does not depend",
     ["C", "C_N"]),
    ("bad_cell_name.spice", r"cell name 'my/and2' is not an identifier", []),
])
def test_refuses_missing_or_extra_port(tmp_path, name, problem, names):
    refused(tmp_path, name, problem, names)


# --- numeric limits, one grid step past each side -----------------------------------------
def test_width_limit_0p42(tmp_path):
    assert contract.kit_limits()["w_min"] == 0.42
    # 0.415 is refused by the kit's rule (above); 0.42 passes it and is refused by the template's
    refused(tmp_path, "w_0p42.spice", r"W = 0\.42 um \(one finger\) takes 1 licon a contact.*two contacts", ["XNB"])


def test_width_limit_two_contacts(tmp_path):
    # the least width whose contacts take two licons (the specification, section 3.3)
    refused(tmp_path / "a", "w_0p625.spice", r"W = 0\.625 um \(one finger\) takes 1 licon", ["XNB"])
    accepted("ok_w_0p63.spice")
    refused(tmp_path / "b", "fold_n_1p255.spice", r"W = 1\.255 um \(2 fingers, the narrowest 0\.625 um\)", ["XNA"])
    accepted("ok_fold_n_1p26.spice")
    refused(tmp_path / "c", "fold_n_0p945.spice", r"W = 0\.945 um \(\d fingers, the narrowest 0\.\d+ um\) takes 0 licon", ["XNA"])


def test_length_limit_0p15():
    assert contract.kit_limits()["l_min"] == 0.15
    cell, nl = accepted(AND2)                         # every L = 0.15; 0.145 and 0.155 refused above
    assert {d.l for d in nl.devices} == {0.15}


@pytest.mark.parametrize("good, bad, dev", [
    ("ok_fold_n_7p4.spice", "fold_n_7p405.spice", "XNA"),
    ("ok_fold_p_22p48.spice", "fold_p_22p485.spice", "XPX"),
])
def test_fold_limit_8_fingers(good, bad, dev):
    _, nl = accepted(good)
    d = next(x for x in nl.devices if x.name == dev)
    w_row = T.w_n_max if d.kind == "n" else T.w_p_max
    assert d.w == round(8 * w_row, 3)                 # the widest 8 fingers of the row
    assert len(s3_fold.fold(s1_parse.Netlist("t", (), (d,)), T.w_n_max, T.w_p_max).devices) == 8
    wider = s1_parse.read(case(bad))
    e = next(x for x in wider.devices if x.name == dev)
    assert round(e.w - d.w, 3) == 0.005
    with pytest.raises(ValueError, match="needs 9 fingers"):      # the fold stage refuses it too
        s3_fold.fold(s1_parse.Netlist("t", (), (e,)), T.w_n_max, T.w_p_max)


def test_input_pair_limit(tmp_path):
    cell, _ = accepted("ok_pairs_8.spice")
    assert len(cell.pairs) == contract.MAX_PAIRS == 8
    refused(tmp_path, "pairs_9.spice", r"9 input pairs.*at most 8", ["I"])


# --- a check that cannot run fails ------------------------------------------------------------
def test_kit_limits_unreadable_is_not_a_pass(tmp_path, monkeypatch):
    tech = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "magic", "sky130A.tech")
    assert os.path.isfile(tech), f"missing {tech}: the kit limits cannot be read"
    text = open(tech).read()
    garbled = re.sub(r'.*\(poly\.1a\)".*\n', "", text, count=1)
    assert garbled != text
    fake = tmp_path / "sky130A" / "libs.tech" / "magic"
    fake.mkdir(parents=True)
    (fake / "sky130A.tech").write_text(garbled)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    contract.kit_limits.cache_clear()
    try:
        with pytest.raises(RuntimeError, match=r"poly\.1a"):
            contract.read_dcvs(AND2)
        r = guard.run([sys.executable, "-m", "zucas.synth", AND2, "--out", str(tmp_path / "o")],
                      synth_guard(AND2), capture_output=True, text=True, cwd=ROOT,
                      env=dict(os.environ, PYTHONPATH=ROOT, PDK_ROOT=str(tmp_path)))
        assert r.returncode != 0 and "Traceback" not in r.stderr and r.stderr.count("\n") == 1
        assert "could not run" in r.stderr and not (tmp_path / "o").exists()
    finally:
        contract.kit_limits.cache_clear()


# --- good cases through the command line --------------------------------------------------
def test_library_and2_through_cli(tmp_path):
    lib = BY_SHORT["dcvs_and2_1"]
    cell, nl = contract.read_dcvs(AND2)
    assert (cell.name, cell.ports, cell.inputs, cell.pairs, cell.outputs) == \
        (lib.name, lib.ports, lib.inputs, lib.pairs, lib.outputs)
    for o in ("X", "X_N"):
        assert same_function(cell.functions[o], lib.functions[o], lib.pairs)
    out = tmp_path / "new" / "dir"
    r = run_cli(AND2, "--out", str(out))
    assert r.returncode == 0, r.stderr
    assert r.stderr == "" and r.stdout.count("\n") == 1 and "wrote" in r.stdout
    assert sorted(os.listdir(out)) == [f"{lib.name}.mag", f"{lib.name}.spice"]
    assert sorted(os.listdir(tmp_path / "new")) == ["dir"]
    merged = s2_merge.merge(s1_parse.read(AND2), lib.inputs, lib.pairs, lib.outputs)
    assert s1_parse.read(out / f"{lib.name}.spice") == merged
    syn = build.synthesise(cell, nl)
    assert (out / f"{lib.name}.mag").read_text() == syn.mag_text
    assert syn.merged == merged
    # deterministic: a second run gives the same bytes
    again = tmp_path / "again"
    r = run_cli(AND2, "--out", str(again))
    assert r.returncode == 0, r.stderr
    assert tree_state(again) == tree_state(out)


def test_renamed_netlist_through_cli(tmp_path):
    path = case("ok_renamed_or2.spice")
    cell, nl = accepted("ok_renamed_or2.spice")
    assert cell.name == "my_or2" and cell.full_name == "my_or2"
    assert cell.ports == ("X", "X_N", "B", "B_N", "A", "A_N", "VGND", "VPWR", "VNB", "VPB")
    assert cell.inputs == ("B", "B_N", "A", "A_N") and cell.pairs == (("B", "B_N"), ("A", "A_N"))
    assert same_function(cell.functions["X"], "A | B", cell.pairs)
    assert same_function(cell.functions["X_N"], "!A & !B", cell.pairs)
    out = tmp_path / "out"
    out.mkdir()
    (out / "keep.txt").write_text("keep\n")
    r = run_cli(path, "--out", str(out))
    assert r.returncode == 0, r.stderr
    assert sorted(os.listdir(out)) == ["keep.txt", "my_or2.mag", "my_or2.spice"]
    assert (out / "keep.txt").read_text() == "keep\n"
    merged = s2_merge.merge(nl, cell.inputs, cell.pairs, cell.outputs)
    assert s1_parse.read(out / "my_or2.spice") == merged
    assert (out / "my_or2.mag").read_text() == build.synthesise(cell, nl).mag_text


# --- synthesis or writing fails: one line, nothing written ------------------------------------
@pytest.mark.parametrize("exc", [build.SynthesisError("no placement routes"),
                                 ValueError("cannot fold"), MemoryError()])
def test_synthesis_failure_writes_nothing(tmp_path, monkeypatch, capsys, exc):
    def fail(cell, netlist):
        raise exc
    monkeypatch.setattr(build, "synthesise", fail)
    out = tmp_path / "out"
    assert cli.main([AND2, "--out", str(out)]) == cli.EXIT_SYNTH
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and AND2 in err and "zucas12t__dcvs_and2_1" in err
    assert "synthesis failed" in err and type(exc).__name__ in err
    assert os.listdir(tmp_path) == []


def test_write_failure_into_new_dir_leaves_nothing(tmp_path, monkeypatch, capsys):
    def no_rename(a, b):
        raise OSError("deliberate test failure")
    monkeypatch.setattr(cli.os, "rename", no_rename)
    assert cli.main([AND2, "--out", str(tmp_path / "a" / "b")]) == cli.EXIT_WRITE
    assert capsys.readouterr().err.count("\n") == 1
    assert os.listdir(tmp_path) == []


def test_write_failure_into_existing_dir_restores_it(tmp_path, monkeypatch, capsys):
    out = tmp_path / "out"
    out.mkdir()
    (out / "zucas12t__dcvs_and2_1.mag").write_text("old mag\n")
    before = tree_state(out)
    real, calls = os.replace, []

    def second_fails(a, b):
        calls.append(b)
        if len(calls) == 2:
            raise OSError("deliberate test failure")
        real(a, b)
    monkeypatch.setattr(cli.os, "replace", second_fails)
    assert cli.main([AND2, "--out", str(out)]) == cli.EXIT_WRITE
    assert len(calls) == 2 and capsys.readouterr().err.count("\n") == 1
    assert tree_state(out) == before


def test_out_is_a_file(tmp_path):
    f = tmp_path / "file"
    f.write_text("x\n")
    r = run_cli(AND2, "--out", str(f))
    assert r.returncode != 0 and "Traceback" not in r.stderr and r.stderr.count("\n") == 1
    assert f.read_text() == "x\n" and os.listdir(tmp_path) == ["file"]


# --- the SPICE writer ------------------------------------------------------------------------
def spice_files():
    out = [os.path.join(ROOT, "cells", f) for f in sorted(os.listdir(os.path.join(ROOT, "cells")))]
    for root, _, files in sorted(os.walk(os.path.join(ROOT, "tests", "cases"))):
        out += [os.path.join(root, f) for f in sorted(files) if f.endswith(".spice")]
    return [f for f in out if f.endswith(".spice")]


def test_format_netlist_reads_back_equal():
    n = 0
    for path in spice_files():
        try:
            nl = s1_parse.read(path)
        except s1_parse.ParseError:
            continue                      # the deliberate syntax and model cases
        assert s1_parse.parse(s1_parse.format_netlist(nl)) == nl, path
        try:
            folded = s3_fold.fold(nl, T.w_n_max, T.w_p_max)
        except ValueError:
            assert os.path.basename(path).startswith("fold_"), path   # the deliberate too-wide cases
            continue
        assert s1_parse.parse(s1_parse.format_netlist(folded, header=("h",))) == folded, path
        n += 1
    assert n >= 30, f"only {n} netlists read"


def test_parse_error_names_line_and_device():
    with pytest.raises(s1_parse.ParseError) as e:
        s1_parse.parse("* c\n.subckt t A\nXN0 Y A VGND VNB sky130_fd_pr__nfet_01v8\n"
                       "+ w=0.88 l=0.15\nXN1 Y A VGND VNB nokit_nfet w=0.88 l=0.15\n.ends t\n")
    assert (e.value.line, e.value.device, e.value.kind) == (5, "XN1", "model")
    for bad in ["w=0.88 w=0.9 l=0.15", "w=0.88 l=0.15 m=2", "w=0.88"]:
        with pytest.raises(s1_parse.ParseError) as e:
            s1_parse.parse(f".subckt t A\nXN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 {bad}\n.ends\n")
        assert e.value.device == "XN0" and e.value.line == 2
    with pytest.raises(s1_parse.ParseError, match="does not close"):
        s1_parse.parse(".subckt t A\n.ends u\n")
    assert s1_parse.parse(".subckt t A\n.ends t\n.end\n").name == "t"

"""Ratio check (the specification, sections 4.2 and 9.2): every DCVS cell, extracted with
parasitics, switches at ss, 1.60 V, -40 C and 100 C with its inputs slewed at 3.2 ns; the margin
(how far the loads can grow before the latch stops flipping) is measured and printed."""
import os
import re
import subprocess

import pytest

from zucas.cells import CELLS
from zucas.char import ratio

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PEX = os.path.join(ROOT, "build", "pex")
DCVS = [c for c in CELLS if c.pairs]
PATCH = os.path.join(ROOT, "tests", "cases", "patches", "upsize_loads_x4.txt")


@pytest.fixture(scope="module")
def pex_dir():
    need = [os.path.join(PEX, f"{c.name}.spice") for c in DCVS]
    if not all(os.path.isfile(p) for p in need):
        subprocess.run(["make", "-s", "views"], cwd=ROOT, check=True)
    return PEX


def netlist(pex_dir, cell):
    return open(os.path.join(pex_dir, f"{cell.name}.spice")).read()


def apply_factor_patch(text, patch_path):
    lines = open(patch_path).read().splitlines()
    assert lines[0].startswith("# DELIBERATE TEST BUG")
    k = float(next(l.split()[1] for l in lines if l.startswith("pfet_w_factor")))
    out = []
    for line in text.splitlines():
        if "sky130_fd_pr__pfet_01v8" in line:
            line = re.sub(r"\bw=([0-9.]+)", lambda m: f"w={float(m.group(1)) * k:.4f}", line)
        out.append(line)
    return "\n".join(out) + "\n"


@pytest.mark.parametrize("cell", DCVS, ids=lambda c: c.short)
def test_dcvs_cell_switches_at_ss_with_slow_inputs(cell, pex_dir, tmp_path):
    m, per = ratio.margin(cell, netlist(pex_dir, cell), str(tmp_path))
    line = (f"{cell.name}: ratio margin {m}x (largest load-width factor of {list(ratio.LOAD_FACTORS)} "
            f"still flipping at ss, 1.60 V, -40 C and 100 C, 3.2 ns slews); per temperature {per}")
    print(line)
    os.makedirs(os.path.join(ROOT, "build", "reports"), exist_ok=True)
    with open(os.path.join(ROOT, "build", "reports", f"ratio_{cell.short}.txt"), "w") as f:
        f.write(line + "\n")
    assert m >= 1, f"{cell.name} does not flip at ss with 3.2 ns slews: {per}"


def test_upsized_loads_fail_the_ratio_check(pex_dir, tmp_path):
    cell = next(c for c in DCVS if c.short == "dcvs_and2_1")
    bad = apply_factor_patch(netlist(pex_dir, cell), PATCH)
    m, per = ratio.margin(cell, bad, str(tmp_path), factors=(1,))
    assert m == 0, per
    # one temperature failing while the other passes is enough to fail
    assert per[-40.0][1] is False


def test_one_temperature_failing_fails_the_verdict_both_orders():
    f = (1, 2)
    assert ratio.combine({-40.0: {1: True, 2: True}, 100.0: {1: True, 2: True}}, f) == 2
    assert ratio.combine({-40.0: {1: False, 2: True}, 100.0: {1: True, 2: True}}, f) == 0
    assert ratio.combine({-40.0: {1: True, 2: True}, 100.0: {1: False, 2: True}}, f) == 0
    assert ratio.combine({-40.0: {1: True, 2: False}, 100.0: {1: True, 2: True}}, f) == 1
    assert ratio.combine({-40.0: {1: True, 2: True}, 100.0: {1: True, 2: False}}, f) == 1
    # a factor that passes after one that fails does not count
    assert ratio.combine({-40.0: {1: False, 2: True}, 100.0: {1: False, 2: True}}, f) == 0


def test_netlist_without_loads_is_refused():
    cell = DCVS[0]
    with pytest.raises(ratio.RatioError):
        ratio.scale_loads(f".subckt {cell.name} A\n.ends\n", cell.name, 2, "x")
    with pytest.raises(ratio.RatioError):
        ratio.scale_loads(".subckt other A\n.ends\n", cell.name, 2, "x")


def test_missing_measurements_fail(tmp_path, monkeypatch):
    cell = DCVS[0]
    # a netlist whose subckt has loads but no tree: the outputs float, values come back;
    # a garbled deck gives no value at all and must raise, not pass
    garbled = f".subckt {cell.name} {' '.join(cell.ports)}\nXP1 X X_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15\nthis is not spice\n.ends\n"
    with pytest.raises(ratio.RatioError):
        ratio.run(cell, garbled, -40.0, (1,), str(tmp_path))


def test_missing_pdk_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(ratio.RatioError):
        ratio.deck(DCVS[0], "", 25.0, (1,))

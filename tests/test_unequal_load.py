"""What the DCVS Liberty tables assume about the two outputs' loads (issue 6, part 5).

The characterisation puts the same grid load on X and X_N. With a lighter load on the other
output, the latch flips sooner and an output switches faster than its table says. This test
measures that on each DCVS cell's extracted netlist at tt (input slew 0.1 ns, 0.05 pF on the
measured output; the other output at 0.05 pF and at 5 fF), with its own small bench, prints
the figures (README cites them), and checks that the Liberty header states the assumption.
"""
import os
import subprocess
from pathlib import Path

import pytest

from zucas.cells import CELLS
from zucas.char import bench
from tooling import need

ROOT = Path(__file__).resolve().parents[1]
PEX = ROOT / "build" / "pex"
LIBS = sorted((ROOT / "library" / "lib").glob("zucas12t__*.lib"))
DCVS = [c for c in CELLS if c.pairs]
VDD, SLEW, LOAD, LIGHT = 1.8, 0.1, 0.05, 0.005


def delays(cell, other_load_pf, work: Path):
    """{(pin, out, edge): 50-50 % delay ns} of each pair's event (zucas.char.bench's side
    values), the measured output at LOAD, the other output at other_load_pf."""
    need("ngspice")
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set num_threads=1\n")
    (work / "dut.spice").write_text((PEX / f"{cell.name}.spice").read_text())
    out = {}
    for e_i, ev in enumerate(bench.events(cell)):
        for o, _ in ev.outputs:
            name = f"e{e_i}_{o}"
            ramp, t1 = SLEW / 0.6, 1.0
            L = ["* unequal output loads (tests/test_unequal_load.py)",
                 f'.lib "{os.environ["PDK_ROOT"]}/sky130A/libs.tech/combined/sky130.lib.spice" tt',
                 '.include "dut.spice"', ".temp 25", f"Vdd vdd 0 {VDD}"]
            nodes = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
            (p, _), (c, _) = ev.pins
            for q in cell.inputs:
                nodes[q] = f"in_{q}"
                if q == p:
                    L.append(f"V{q} in_{q} 0 PWL(0 0 {t1}n 0 {t1 + ramp:.5f}n {VDD} 20n {VDD} {20 + ramp:.5f}n 0)")
                elif q == c:
                    L.append(f"V{q} in_{q} 0 PWL(0 {VDD} {t1}n {VDD} {t1 + ramp:.5f}n 0 20n 0 {20 + ramp:.5f}n {VDD})")
                else:
                    L.append(f"V{q} in_{q} 0 {ev.static[q] * VDD}")
            for oo in cell.outputs:
                nodes[oo] = f"out_{oo}"
                L.append(f"C{oo} out_{oo} 0 {LOAD if oo == o else other_load_pf}p")
            L.append("X1 " + " ".join(nodes[x] for x in cell.ports) + f" {cell.name}")
            L += [".tran 1p 40n", ".control", "run",
                  f"meas tran d_rise_in trig v(in_{p}) val={VDD / 2} rise=1 targ v(out_{o}) val={VDD / 2} cross=1",
                  f"meas tran d_fall_in trig v(in_{p}) val={VDD / 2} fall=1 targ v(out_{o}) val={VDD / 2} cross=2",
                  'echo "UL $&d_rise_in $&d_fall_in"', ".endc", ".end", ""]
            (work / f"{name}.sp").write_text("\n".join(L))
            r = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True)
            line = [x for x in r.stdout.splitlines() if x.startswith("UL ")]
            assert line, r.stdout[-1500:] + r.stderr[-800:]
            a, b = line[-1].split()[1:3]
            out[(p, o, "in rises")] = float(a) * 1e9
            out[(p, o, "in falls")] = float(b) * 1e9
    return out


@pytest.mark.parametrize("cell", DCVS, ids=lambda c: c.short)
def test_a_lighter_load_on_the_other_output_is_faster(cell, tmp_path):
    same = delays(cell, LOAD, tmp_path / "same")
    light = delays(cell, LIGHT, tmp_path / "light")
    for k in sorted(same):
        print(f"{cell.name} {k[0]}->{k[1]} ({k[2]}): {same[k]:.4f} ns with {LOAD} pF on the other "
              f"output, {light[k]:.4f} ns with {LIGHT} pF ({100 * (1 - light[k] / same[k]):.0f} % faster)")
    # the tables (equal loads) are never faster than the lighter case: they are the slower one
    assert all(light[k] < same[k] for k in same), (same, light)


def test_the_liberty_header_states_the_assumption():
    assert len(LIBS) >= 1
    for p in LIBS:
        assert "tables assume the same load on X and X_N" in p.read_text()[:2000], p

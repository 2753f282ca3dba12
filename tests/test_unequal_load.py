"""What the DCVS Liberty tables assume about the two outputs' loads (issue 6, part 5).

The characterisation puts the same grid load on X and X_N. With a lighter load on the other
output, the other output falls sooner, so the rising output's load turns on sooner: a rising
output is faster than its table says; a falling output hardly changes. This test measures
that on each DCVS cell's extracted netlist at tt (input slew 0.1 ns, 0.05 pF on the measured
output; the other output at 0.05 pF and at 5 fF), with its own small bench, prints the
figures (README cites them), checks those two statements, and checks that the Liberty
header states the assumption.
"""
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from zucas import guard
from zucas.cells import CELLS
from zucas.char import bench
from tooling import need

ROOT = Path(__file__).resolve().parents[1]
PEX = ROOT / "build" / "pex"
LIBS = sorted((ROOT / "library" / "lib").glob("zucas12t__*.lib"))
DCVS = [c for c in CELLS if c.pairs]
VDD, SLEW, LOAD, LIGHT = 1.8, 0.1, 0.05, 0.005
# Hang guard of a session, per transistor of the copies of the cell in it (copies x the
# extracted netlist's X lines): CPU time (user + system) measured at aab7be4 with
# scripts/guard_times.py on this file's tests: dcvs_and2_1 18.5 s (4 copies x 10), dcvs_xor2_1
# 54 s (8 x 14), dcvs_maj3_1 228 s (12 x 26: 0.73 s a transistor); the smallest ngspice
# sessions measured, mostly start-up with the kit's models: 3.6-5.9 s (zucas.compare,
# zucas.sizing, tests/test_tap_dc.py).
NGSPICE_BASE_S = 10.0
TRANSISTOR_S = 1.0


def delays(cell, other_load_pf, work: Path):
    """{(pin, out, out edge): 50-50 % delay ns} of each pair's event (zucas.char.bench's side
    values), the measured output at LOAD, the other output at other_load_pf; one ngspice
    session with one copy of the cell per (event, measured output)."""
    need("ngspice")
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set num_threads=1\n")
    (work / "dut.spice").write_text((PEX / f"{cell.name}.spice").read_text())
    ramp, t1, t2 = SLEW / 0.6, 1.0, 20.0
    L = ["* unequal output loads (tests/test_unequal_load.py)",
         f'.lib "{os.environ["PDK_ROOT"]}/sky130A/libs.tech/combined/sky130.lib.spice" tt',
         '.include "dut.spice"', ".temp 25", f"Vdd vdd 0 {VDD}"]
    meas, keys = [], []
    for e_i, ev in enumerate(bench.events(cell)):
        (p, _), (c, _) = ev.pins
        for o, o_rises in ev.outputs:
            n = f"e{e_i}{o.lower()}"
            nodes = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
            for q in cell.inputs:
                nodes[q] = f"in_{n}_{q}"
                up = f"0 0 {t1}n 0 {t1 + ramp:.5f}n {VDD} {t2}n {VDD} {t2 + ramp:.5f}n 0"
                down = f"0 {VDD} {t1}n {VDD} {t1 + ramp:.5f}n 0 {t2}n 0 {t2 + ramp:.5f}n {VDD}"
                if q == p:
                    L.append(f"V{n}_{q} in_{n}_{q} 0 PWL({up})")
                elif q == c:
                    L.append(f"V{n}_{q} in_{n}_{q} 0 PWL({down})")
                else:
                    L.append(f"V{n}_{q} in_{n}_{q} 0 {ev.static[q] * VDD}")
            for oo in cell.outputs:
                nodes[oo] = f"out_{n}_{oo}"
                L.append(f"C{n}_{oo} out_{n}_{oo} 0 {LOAD if oo == o else other_load_pf}p")
            L.append(f"X{n} " + " ".join(nodes[x] for x in cell.ports) + f" {cell.name}")
            for k, (edge, cross) in enumerate((("rise", 1), ("fall", 2))):
                m = f"d{k}_{n}"
                meas.append(f"meas tran {m} trig v(in_{n}_{p}) val={VDD / 2} {edge}=1 "
                            f"targ v(out_{n}_{o}) val={VDD / 2} cross={cross}")
                out_up = o_rises if edge == "rise" else not o_rises
                keys.append((m, (p, o, "rise" if out_up else "fall")))
    # largest step 5 ps: on dcvs_xor2_1 every delay came out within 0.01 % of a run at 1 ps
    # (issue 12), in a quarter of the time
    L += [".tran 5p 40n", ".control", "run"] + meas
    L += ['echo "UL ' + " ".join(f"{m}=$&{m}" for m, _ in keys) + '"', ".endc", ".end", ""]
    (work / "unequal.sp").write_text("\n".join(L))
    copies = sum(len(ev.outputs) for ev in bench.events(cell))
    devices = sum(1 for l in (work / "dut.spice").read_text().splitlines() if l[:1] in "Xx")
    r = guard.run(["ngspice", "-b", "unequal.sp"],
                  guard.Guard(f"ngspice unequal-load session of {cell.name}", copies * devices,
                              "transistors", TRANSISTOR_S, NGSPICE_BASE_S),
                  cwd=work, capture_output=True, text=True)
    line = [x for x in r.stdout.splitlines() if x.startswith("UL ")]
    assert line, r.stdout[-1500:] + r.stderr[-800:]
    vals = dict(tok.split("=", 1) for tok in line[-1].split()[1:])
    out = {}
    for m, key in keys:
        v = float(vals[m])           # a failed measurement leaves no number: ValueError
        assert v > 0, (m, v)
        out[key] = v * 1e9
    return out


@pytest.mark.parametrize("cell", DCVS, ids=lambda c: c.short)
def test_a_lighter_load_on_the_other_output_is_faster(cell, tmp_path):
    with ThreadPoolExecutor(max_workers=2) as ex:      # the two sessions side by side
        f_same = ex.submit(delays, cell, LOAD, tmp_path / "same")
        f_light = ex.submit(delays, cell, LIGHT, tmp_path / "light")
        same, light = f_same.result(), f_light.result()
    for k in sorted(same):
        print(f"{cell.name} {k[0]}->{k[1]} {k[2]}: {same[k]:.4f} ns with {LOAD} pF on the other "
              f"output, {light[k]:.4f} ns with {LIGHT} pF ({100 * (light[k] / same[k] - 1):+.0f} %)")
    assert len(same) == 4 * len(cell.pairs)
    # a rising output: at least 10 % faster with the lighter other output
    assert all(light[k] < 0.9 * same[k] for k in same if k[2] == "rise"), (same, light)
    # a falling output: within 10 % either way
    assert all(abs(light[k] / same[k] - 1) < 0.1 for k in same if k[2] == "fall"), (same, light)


def test_the_liberty_header_states_the_assumption():
    assert len(LIBS) >= 1
    for p in LIBS:
        assert "tables assume the same load on X and X_N" in p.read_text()[:2000], p

"""Measurements of the block's extracted simulation (zucas/block/extsim.py) under other
settings, compared with a reference run: the time-step study behind extsim.TMAX_NS
(docs/extsim_accuracy.txt), and the one-session plan against the shared plan.

    python -m zucas.block.extsim_accuracy --netlist NETLIST --out DIR \\
        --run ref:0.02/0.002 --run now:0.2/0.01 ... [--per-session N] [--corners ...]

Each --run is label:function-TMAX/timing-TMAX[:vectors per session] (ns); the first is the
reference; --reuse takes a run from an earlier one in DIR with the same netlist and settings. Every run simulates the block's vectors at each corner (extsim.run_sessions, the
sessions extsim.plan makes), and each of its measurements is compared with the reference's:
a settling time (the last 50 % crossing of a slot, the figure the timing phase judges) agrees
when both are absent or they differ by at most max(SETTLE_ABS_PS, SETTLE_REL x reference);
the read voltage is compared in mV; a row's verdict (extsim.judge) must be the same. The
table goes to stdout and --report.
"""
import argparse
import json
import time
from pathlib import Path

from zucas.block import extsim, netlist
from zucas.char import corners as char_corners

SETTLE_ABS_PS = 1.0
SETTLE_REL = 0.005


def parse_run(text: str):
    """'label:f/t[:n]' -> (label, {'function': f, 'timing': t}, n or None)."""
    parts = text.split(":")
    if len(parts) not in (2, 3) or parts[1].count("/") != 1:
        raise ValueError(f"--run {text!r}: want label:function-tmax/timing-tmax[:per-session]")
    f, t = (float(x) for x in parts[1].split("/"))
    return parts[0], {"function": f, "timing": t}, int(parts[2]) if len(parts) == 3 else None


def simulate(spice: Path, block, vecs, corner_names, tmax, per_session, workdir: Path):
    """{corner: {'rows': {(phase, k, y): (v_read, settle, state)}, 'res', 'cpu_s', 'wall_s',
    'sessions'}} of one run."""
    text = spice.read_text()
    facts = extsim.netlist_facts(text, block.name)
    expect = [block.reference(v) for v in vecs]
    sessions = extsim.plan(corner_names, len(vecs), per_session)
    results = extsim.run_sessions(sessions, spice, block.name, facts["ports"], block, vecs,
                                  facts["elements"], workdir, tmax=tmax)
    out = {}
    for c in corner_names:
        rs = [r for r in results if r["session"].corner == c]
        res = extsim.judge_corner(rs, block, vecs, expect, char_corners.corner(c).vdd)
        out[c] = {"rows": {(ph, k, y): (v, settle, state)
                           for ph, k, y, _, v, settle, state in res["rows"]},
                  "errors": res["errors"], "worst_slack": res["worst_slack"],
                  "cpu_s": round(sum(r["cpu_s"] or 0 for r in rs), 1),
                  "cpu": {ph: round(sum(r["cpu"].get(ph, 0) for r in rs), 1)
                          for ph in extsim.PHASES},
                  "wall_s": round(max(r["seconds"] for r in rs), 1),
                  "points": {ph: sum(r["points"].get(ph, 0) for r in rs) for ph in extsim.PHASES},
                  "sessions": len(rs)}
    return out


def settle_ok(ref, got) -> bool:
    if ref is None or got is None:
        return ref is None and got is None
    return abs(got - ref) * 1000 <= max(SETTLE_ABS_PS, SETTLE_REL * abs(ref) * 1000)


def compare(ref: dict, run: dict) -> dict:
    """Per phase: the largest settling difference (ps) and where, the count of settling times
    outside the tolerance, of rows whose verdict differs, the largest read-voltage difference
    (mV); None where the reference has no such row."""
    out = {}
    for ph in extsim.PHASES:
        worst, bad, verdicts, dv, n = (0.0, None), 0, 0, 0.0, 0
        for key, (v0, s0, st0) in ref["rows"].items():
            if key[0] != ph:
                continue
            if key not in run["rows"]:
                bad += 1
                continue
            v1, s1, st1 = run["rows"][key]
            n += 1
            dv = max(dv, abs(v1 - v0) * 1000)
            verdicts += st0 != st1
            if not settle_ok(s0, s1):
                bad += 1
            if s0 is not None and s1 is not None and abs(s1 - s0) * 1000 > worst[0]:
                worst = (abs(s1 - s0) * 1000, f"vector {key[1]} {key[2]} ({s0:.4f} ns)")
        out[ph] = {"rows": n, "settle_ps": worst[0], "where": worst[1], "outside": bad,
                   "verdicts": verdicts, "v_mv": dv}
    return out


def table(runs, results, corner_names) -> list:
    ref_label = runs[0][0]
    L = [f"reference: {ref_label}; tolerance on a settling time: max({SETTLE_ABS_PS:g} ps, "
         f"{SETTLE_REL:.1%} of the reference's); cpu s: ngspice's analysis time of the phase, "
         f"summed over the corner's sessions",
         f"{'run':12} {'corner':13} {'tmax ns':>7} {'sessions':>8} {'phase':8} {'points':>6} "
         f"{'cpu s':>6} {'max dsettle ps':>14} {'outside':>7} {'verdicts':>8} {'max dV mV':>9} "
         f"{'worst slack':>11}  largest dsettle at"]
    for label, tmax, per in runs:
        for c in corner_names:
            r = results[label][c]
            cmp = compare(results[ref_label][c], r)
            ws = "-" if r["worst_slack"] is None else f"{r['worst_slack']:.4f}"
            for ph in extsim.PHASES:
                x = cmp[ph]
                L.append(f"{label:12} {c:13} {tmax[ph]:>7g} {r['sessions']:>8} {ph:8} "
                         f"{r['points'][ph]:>6} {r['cpu'][ph]:>6.1f} {x['settle_ps']:>14.2f} "
                         f"{x['outside']:>7} {x['verdicts']:>8} {x['v_mv']:>9.2f} {ws:>11}  "
                         f"{x['where'] or '-'}")
            if r["errors"]:
                L.append(f"  errors: {r['errors'][:3]}")
    return L


def dump(res: dict) -> dict:
    return {c: dict(r, rows=[[*k, *v] for k, v in r["rows"].items()]) for c, r in res.items()}


def load(saved: dict) -> dict:
    return {c: dict(r, rows={tuple(x[:3]): tuple(x[3:]) for x in r["rows"]})
            for c, r in saved.items()}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--netlist", type=Path, required=True, help="the block's extsim netlist")
    ap.add_argument("--out", type=Path, required=True, help="run folder")
    ap.add_argument("--run", action="append", required=True, type=parse_run)
    ap.add_argument("--per-session", type=int, default=extsim.VECTORS_PER_SESSION)
    ap.add_argument("--corners", nargs="+", default=list(extsim.CORNERS))
    ap.add_argument("--report", type=Path)
    ap.add_argument("--reuse", action="store_true",
                    help="take a run's results from DIR/<label>/run.json when its netlist, "
                         "settings and corners are the same")
    a = ap.parse_args(argv)
    block = netlist.block()
    vecs = extsim.vector_list(block)
    runs = [(lab, tm, per or a.per_session) for lab, tm, per in a.run]
    results = {}
    for label, tmax, per in runs:
        t0 = time.monotonic()
        saved = a.out / label / "run.json"
        key = {"netlist": str(a.netlist.resolve()), "tmax": tmax, "per_session": per,
               "corners": a.corners}
        if a.reuse and saved.is_file() and json.loads(saved.read_text())["key"] == key:
            results[label] = load(json.loads(saved.read_text())["results"])
            print(f"{label}: reused {saved}", flush=True)
            continue
        results[label] = simulate(a.netlist.resolve(), block, vecs, a.corners, tmax, per,
                                  a.out / label)
        saved.write_text(json.dumps({"key": key, "results": dump(results[label])}))
        print(f"{label}: {time.monotonic() - t0:.0f} s", flush=True)
    text = "\n".join(table(runs, results, a.corners)) + "\n"
    print(text)
    if a.report:
        a.report.parent.mkdir(parents=True, exist_ok=True)
        a.report.write_text(text)
    bad = any(r["errors"] for res in results.values() for r in res.values())
    return 1 if bad else 0


if __name__ == "__main__":
    raise SystemExit(main())

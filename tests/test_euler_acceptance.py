"""The specification, section 5 (acceptance): on the 20 tree netlists of tests/cases/euler/,
the synthesiser's diffusion-break count must equal that of an exhaustive search on at least 18.
Misses are printed."""
import glob
import os

from zucas.synth import s1_parse, s2_merge, s3_fold, s4_euler
from zucas import tech

HERE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "euler")


def run_case(path):
    nl = s1_parse.read(path)
    ins = [p for p in nl.ports if p not in ("X", "X_N", "VPWR", "VGND", "VPB", "VNB")]
    pairs = [(p, p + "_N") for p in ins if not p.endswith("_N")]
    nl = s2_merge.merge(nl, ins, pairs, ("X", "X_N"))
    nl = s3_fold.fold(nl, tech.TEMPLATE.w_n_max, tech.TEMPLATE.w_p_max)
    got, best = 0, 0
    for kind in ("n", "p"):
        devs = [d for d in nl.devices if d.kind == kind]
        got += s4_euler.breaks(s4_euler.order_row(devs))
        best += s4_euler.exhaustive_breaks(devs)
    return got, best


N_CASES, N_REQUIRED = 20, 18   # the specification, section 5


def accepted(n_equal, n_cases):
    return n_cases == N_CASES and n_equal >= N_REQUIRED


def test_acceptance_limit_each_side():
    assert accepted(18, 20) and accepted(20, 20)
    assert not accepted(17, 20)          # just past the limit
    assert not accepted(19, 19)          # a case missing
    assert not accepted(0, 0)            # no case read


def test_twenty_cases_exist():
    assert len(glob.glob(os.path.join(HERE, "*.spice"))) == 20


def test_euler_matches_exhaustive_on_at_least_18():
    misses, n = [], 0
    for path in sorted(glob.glob(os.path.join(HERE, "*.spice"))):
        got, best = run_case(path)
        n += 1
        if got != best:
            misses.append((os.path.basename(path), got, best))
    lines = [f"Euler miss: {name}: synthesiser {got} breaks, exhaustive {best}" for name, got, best in misses]
    lines.append(f"Euler acceptance: {n - len(misses)}/{n} cases with the exhaustive search's break count")
    print("\n".join(lines))
    root = os.path.dirname(os.path.dirname(HERE))
    os.makedirs(os.path.join(root, "..", "build", "reports"), exist_ok=True)
    with open(os.path.join(root, "..", "build", "reports", "euler.txt"), "w") as f:
        f.write("\n".join(lines) + "\n")
    assert accepted(n - len(misses), n)


def test_acceptance_counter_sees_a_miss():
    # a deliberately poor ordering (every device its own trail) must count as a miss
    nl = s1_parse.read(os.path.join(HERE, "and2.spice"))
    devs = [d for d in nl.devices if d.kind == "n"]
    poor = [[d.d, d, d.s] for d in devs]
    assert s4_euler.breaks(poor) > s4_euler.exhaustive_breaks(devs)

"""The Makefile (issue 6, part 5): `make help` lists every target, and the order of the steps
holds under `make -j`: `views` after `mag` and `verilog` after `lib` whenever both are made in
one run, while `make test` (and `make views` alone) reads the committed library/mag."""
import re
from pathlib import Path

import pytest

from zucas import guard

ROOT = Path(__file__).resolve().parents[1]
# Hang guard of one make run that only reads the Makefile (-pn, help): CPU time (user + system)
# measured at aab7be4 with /usr/bin/time -f "%U %S %e": make -s help 0.32 s, make -pn library
# 0.26 s (the Makefile's two $(shell python3 ...) lines take most of it).
MAKE_S = 3.0


def make(*args, **kw):
    """`make ARGS` in ROOT (or kw's cwd) under its hang guard; returns the CompletedProcess."""
    kw.setdefault("cwd", ROOT)
    return guard.run(["make", *args], guard.Guard("make " + " ".join(args), 1, "make runs",
                                                  MAKE_S, 0),
                     capture_output=True, text=True, **kw)


def database(*goals):
    """Make's rule database for the goals (`make -pn`): target -> prerequisite line."""
    r = make("-pn", *goals)
    assert r.returncode == 0, r.stderr[-2000:]
    rules = {}
    for line in r.stdout.splitlines():
        m = re.match(r"^([a-z]+):(?!=)(.*)$", line)
        if m:
            rules[m.group(1)] = m.group(2).split()
    return rules


def order_only(rules, target):
    pre = rules[target]
    return pre[pre.index("|") + 1:] if "|" in pre else []


def phony_targets():
    text = (ROOT / "Makefile").read_text().replace("\\\n", " ")
    m = re.search(r"^\.PHONY:(.*)$", text, re.M)
    return m.group(1).split()


@pytest.mark.parametrize("goals", [("library",), ("mag", "views"), ("mag", "views", "lef")])
def test_views_wait_for_mag(goals):
    assert "mag" in order_only(database(*goals), "views")


@pytest.mark.parametrize("goals", [("library",), ("lib", "verilog")])
def test_verilog_waits_for_lib(goals):
    assert "lib" in order_only(database(*goals), "verilog")


@pytest.mark.parametrize("goals", [("test",), ("views",), ("block",)])
def test_views_alone_reads_the_committed_mag(goals):
    rules = database(*goals)
    assert "mag" not in rules["views"], rules["views"]


def test_liberty_views_lef_follow_views():
    rules = database("library")
    for t in ("lef", "lib"):
        assert "views" in rules[t], (t, rules[t])


def test_library_builds_three_corners():
    text = (ROOT / "Makefile").read_text()
    m = re.search(r"^CORNERS\s*:=\s*(.*)$", text, re.M)
    assert m and m.group(1).split() == ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"]


def test_help_lists_every_target():
    r = make("-s", "help")
    assert r.returncode == 0, r.stderr
    listed = {l.split()[1] for l in r.stdout.splitlines() if l.strip().startswith("make ")}
    assert listed == set(phony_targets()), set(phony_targets()) ^ listed


def test_database_reader_sees_a_missing_order(tmp_path):
    """The reader on a Makefile without the order-only prerequisite: views has no mag."""
    mk = tmp_path / "Makefile"
    mk.write_text(".PHONY: mag views library\nmag:\n\ttrue\nviews:\n\ttrue\nlibrary: mag views\n")
    r = make("-pn", "-f", str(mk), "library", cwd=None)
    rules = {}
    for line in r.stdout.splitlines():
        m = re.match(r"^([a-z]+):(?!=)(.*)$", line)
        if m:
            rules[m.group(1)] = m.group(2).split()
    assert order_only(rules, "views") == []


def make_groups():
    """The five pytest groups of `make test` (variables TEST_G1..TEST_G5 as make expands them)."""
    r = make("-pn", "help")
    assert r.returncode == 0, r.stderr[-2000:]
    groups = {}
    for line in r.stdout.splitlines():
        m = re.match(r"^(TEST_G\d) :?= (.*)$", line)
        if m:
            groups[m.group(1)] = m.group(2)
    return groups


def expand(groups):
    """Files of each group after make's expansion of the last one's filter-out."""
    out = {}
    files = sorted(str(p.relative_to(ROOT)) for p in (ROOT / "tests").glob("test_*.py"))
    named = set()
    for k in sorted(groups):
        v = groups[k]
        if "$(" in v:
            out[k] = [f for f in files if f not in named]
        else:
            out[k] = v.split()
            named |= set(out[k])
    return out


def test_every_test_file_runs_in_exactly_one_group():
    groups = expand(make_groups())
    assert sorted(groups) == [f"TEST_G{k}" for k in range(1, 6)]
    files = sorted(str(p.relative_to(ROOT)) for p in (ROOT / "tests").glob("test_*.py"))
    seen = [f for g in groups.values() for f in g]
    assert sorted(seen) == files, set(files) ^ set(seen)
    for g in groups.values():
        assert all((ROOT / f).is_file() for f in g), g
    # the block's shared run (tests/conftest.py) serves two files: they share a group
    assert any({"tests/test_block.py", "tests/test_block_extsim.py"} <= set(g) for g in groups.values())


def test_a_file_named_twice_or_missing_is_seen():
    files = sorted(str(p.relative_to(ROOT)) for p in (ROOT / "tests").glob("test_*.py"))
    twice = {"TEST_G1": "tests/test_lef.py", "TEST_G2": "tests/test_lef.py", "TEST_G5": "$(x)"}
    seen = [f for g in expand(twice).values() for f in g]
    assert sorted(seen) != files
    gone = {"TEST_G1": "tests/nokit.py", "TEST_G5": "$(x)"}
    assert not all((ROOT / f).is_file() for g in expand(gone).values() for f in g)

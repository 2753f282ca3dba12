"""Which commit (and whether the tree had changes) a table was made at."""
import shutil
from pathlib import Path

from zucas import guard
from zucas.compare import CompareError

ROOT = Path(__file__).resolve().parents[2]
# Hang guard of one git command (zucas/guard.py): CPU time (user + system) measured at aab7be4
# with scripts/guard_times.py on `python -m zucas.compare`, 0.00 s for `git rev-parse` and
# `git status --porcelain` each.
GIT_S = 5.0


def _git(args, root):
    if shutil.which("git") is None:
        raise CompareError("git is not on PATH: the table must name its commit")
    hang = guard.Guard(f"git {' '.join(args)}", 1, "git commands", GIT_S, 0)
    r = guard.run(["git", "-C", str(root)] + args, hang, error=CompareError, capture_output=True,
                  text=True)
    if r.returncode != 0:
        raise CompareError(f"git {' '.join(args)} failed: {r.stderr.strip()}")
    return r.stdout


def commit(root=ROOT, ignore=()) -> str:
    """`git rev-parse --short HEAD`, plus " + uncommitted changes" when `git status --porcelain`
    lists anything but the paths in `ignore` (the table itself, relative to the root)."""
    head = _git(["rev-parse", "--short", "HEAD"], root).strip()
    ign = {str(p) for p in ignore}
    dirty = [l for l in _git(["status", "--porcelain"], root).splitlines()
             if l.strip() and l[3:].strip() not in ign]
    return head + (" + uncommitted changes" if dirty else "")

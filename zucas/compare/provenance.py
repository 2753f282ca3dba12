"""Which commit (and whether the tree had changes) a table was made at."""
import subprocess
from pathlib import Path

from zucas.compare import CompareError

ROOT = Path(__file__).resolve().parents[2]


def _git(args, root):
    try:
        r = subprocess.run(["git", "-C", str(root)] + args, capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise CompareError("git is not on PATH: the table must name its commit") from None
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

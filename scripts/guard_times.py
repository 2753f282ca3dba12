"""CPU and wall time of every program a Python run starts: the measurements behind the hang
guards' base_s and unit_s (zucas/guard.py).

    python scripts/guard_times.py OUT.tsv -m MODULE [ARG...]
    python scripts/guard_times.py OUT.tsv SCRIPT.py [ARG...]

runs MODULE (or SCRIPT) in this process with subprocess.Popen replaced so that each program
it starts runs under `/usr/bin/time -f "%U %S %e"`; at exit OUT.tsv gets one line per run:
user s, system s, wall s, working folder, command. CPU time (user + system) is the figure to
read on a busy machine; wall time grows with the load. Programs started by those programs are
counted in their parent's time (as /usr/bin/time counts them).
"""
import atexit
import os
import runpy
import subprocess
import sys
import tempfile
import threading

TIME = "/usr/bin/time"
_runs, _lock = [], threading.Lock()
_Popen = subprocess.Popen


class TimedPopen(_Popen):
    def __init__(self, args, *a, **kw):
        if isinstance(args, (list, tuple)) and not kw.get("shell"):
            fd, out = tempfile.mkstemp(prefix="guard_times_", suffix=".txt")
            os.close(fd)
            with _lock:
                _runs.append((out, str(kw.get("cwd") or os.getcwd()), [str(x) for x in args]))
            args = [TIME, "-q", "-f", "%U %S %e", "-o", out] + [str(x) for x in args]
        super().__init__(args, *a, **kw)


def _write(path):
    with open(path, "w") as f:
        f.write("user_s\tsys_s\twall_s\tcwd\tcommand\n")
        for out, cwd, cmd in _runs:
            try:
                with open(out) as t:
                    last = t.read().strip().splitlines()
                os.unlink(out)
            except OSError:
                last = []
            u, s, e = (last[-1].split() + ["?", "?", "?"])[:3] if last else ("?", "?", "?")
            f.write(f"{u}\t{s}\t{e}\t{cwd}\t{' '.join(cmd)[:400]}\n")


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    out = os.path.abspath(sys.argv[1])
    subprocess.Popen = TimedPopen
    atexit.register(_write, out)
    if sys.argv[2] == "-m":
        sys.path[0] = os.getcwd()          # as `python -m` has it
        sys.argv = [sys.argv[3]] + sys.argv[4:]
        runpy.run_module(sys.argv[0], run_name="__main__", alter_sys=True)
    else:
        sys.argv = sys.argv[2:]
        runpy.run_path(sys.argv[0], run_name="__main__")


if __name__ == "__main__":
    main()

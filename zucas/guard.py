"""Hang guards: the only wall-clock limit a run has (issue 12, section 2).

Work is bounded by counts (ngspice analyses and steps, router rounds, vectors, cells); no
time-out decides a healthy run. A guard only stops a run that hangs. Its limit comes from the
run's count of work: LOAD_ROOM times the time that count takes on an idle machine, taken as
`base_s + units * unit_s`, where base_s (start-up) and unit_s (one unit of work) are upper
bounds that each caller states with the measurement they came from. When a guard is hit the
run did not finish: the caller's check fails with "could not run", naming the guard, and is
never read as a pass.
"""
import os
import signal
import subprocess
from dataclasses import dataclass

LOAD_ROOM = 8          # room for a machine loaded eight-fold


class CouldNotRun(RuntimeError):
    """A run stopped by its hang guard (or a tool that could not start)."""


@dataclass(frozen=True)
class Guard:
    what: str          # the run, e.g. "ngspice session dcvs_maj3_1 tt_025C_1v80 1/6"
    units: float       # count of work, e.g. transient analyses
    unit: str          # what one unit is, e.g. "transients"
    unit_s: float      # idle-machine upper bound for one unit (s)
    base_s: float      # idle-machine upper bound for start-up (s)

    @property
    def limit_s(self) -> float:
        return LOAD_ROOM * (self.base_s + self.units * self.unit_s)

    def text(self) -> str:
        return (f"hang guard of {self.limit_s:.0f} s = {LOAD_ROOM} x ({self.base_s:g} s + "
                f"{self.units:g} {self.unit} x {self.unit_s:g} s)")

    def message(self) -> str:
        return f"could not run: {self.what}: stopped by its {self.text()}"


def run(cmd, guard: Guard, error=CouldNotRun, input=None, capture_output=False, check=False,
        **kwargs) -> subprocess.CompletedProcess:
    """subprocess.run(cmd, **kwargs) under the guard, in a process group of its own. A run
    that outlasts guard.limit_s is killed with every process it started (so that none keeps
    its output pipes open) and raises `error` with guard.message(); a program that is not on
    PATH raises `error` too ("could not run"). check=True raises CalledProcessError on a
    non-zero exit, as subprocess.run does."""
    if capture_output:
        kwargs["stdout"] = kwargs["stderr"] = subprocess.PIPE
    if input is not None:
        kwargs["stdin"] = subprocess.PIPE
    kwargs["start_new_session"] = True
    try:
        p = subprocess.Popen(cmd, **kwargs)
    except FileNotFoundError:
        raise error(f"could not run: {guard.what}: {cmd[0]} is not on PATH") from None
    try:
        out, err = p.communicate(input, timeout=guard.limit_s)
    except subprocess.TimeoutExpired:
        try:
            os.killpg(p.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
        p.communicate()
        raise error(guard.message()) from None
    except BaseException:
        try:
            os.killpg(p.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
        p.wait()
        raise
    if check and p.returncode:
        raise subprocess.CalledProcessError(p.returncode, cmd, out, err)
    return subprocess.CompletedProcess(cmd, p.returncode, out, err)

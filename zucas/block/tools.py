"""Running the external tools of the block flow: a missing tool, a non-zero exit or a
time-out raises ToolError (a check that cannot run fails)."""
import os
import shutil
import subprocess
from pathlib import Path
from zucas import kit
from zucas.guard import Guard, run as guard_run

REPO = Path(__file__).resolve().parents[2]


class ToolError(Exception):
    pass


def pdk_root() -> Path:
    return kit.pdk_root(ToolError)


def flow_home() -> Path:
    root = os.environ.get("FLOW_HOME")
    if not root or not (Path(root) / "util" / "def2stream.py").is_file():
        raise ToolError("FLOW_HOME is not set or has no util/def2stream.py")
    return Path(root)


def need(tool: str) -> str:
    path = shutil.which(tool)
    if not path:
        raise ToolError(f"could not run: {tool} is not on PATH")
    return path


def run(cmd, log: Path, *, guard: Guard, cwd=None, env=None, ok_codes=(0,)):
    """Run cmd under its hang guard (zucas.guard.Guard), write its stdout+stderr to log,
    return the text. Raises ToolError on a bad exit, and with "could not run", naming the
    guard, when the guard is hit."""
    need(cmd[0])
    full_env = dict(os.environ)
    if env:
        full_env.update(env)
    try:
        p = guard_run([str(c) for c in cmd], guard, error=ToolError, cwd=cwd, env=full_env,
                      stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                      errors="replace", stdin=subprocess.DEVNULL)
    except ToolError as e:
        Path(log).write_text(str(e) + "\n")
        raise ToolError(f"{e} (log {log})") from None
    Path(log).write_text(p.stdout)
    if p.returncode not in ok_codes:
        tail = "\n".join(p.stdout.splitlines()[-15:])
        raise ToolError(f"{cmd[0]} exited {p.returncode} (log {log}):\n{tail}")
    return p.stdout


def tcl_set_lines(values: dict) -> str:
    """`set name value` lines; lists become Tcl lists of braced words."""
    def word(v):
        if isinstance(v, (list, tuple)):
            return "{" + " ".join(word(x) for x in v) + "}"
        s = str(v)
        if s == "":
            return "{}"
        if any(ch in s for ch in " {}[]$\"\\;\n"):
            if any(ch in s for ch in "{}\\"):
                raise ValueError(f"value not safe for Tcl: {s!r}")
            return "{" + s + "}"
        return s
    return "".join(f"set {k} {word(v)}\n" for k, v in values.items())

"""Reader of the block's SDC file (block/zucas_block.sdc).

Only the commands the project writes are understood; any other line is an error, so a
garbled file fails instead of being half read. Returns plain facts that tests compare with
the specification, section 8.1.
"""
import re
from pathlib import Path

SDC_FILE = Path(__file__).resolve().parents[2] / "block" / "zucas_block.sdc"


class SdcError(Exception):
    pass


def _tokens(line: str):
    """Split a Tcl command line; a [...] group is one token (brackets kept)."""
    out, i, n = [], 0, len(line)
    while i < n:
        ch = line[i]
        if ch.isspace():
            i += 1
            continue
        if ch == "[":
            depth, j = 0, i
            while j < n:
                if line[j] == "[":
                    depth += 1
                elif line[j] == "]":
                    depth -= 1
                    if depth == 0:
                        break
                j += 1
            if depth != 0:
                raise SdcError(f"unbalanced [ in: {line!r}")
            out.append(line[i:j + 1])
            i = j + 1
            continue
        if ch in "{\"":
            raise SdcError(f"quoted words are not used in the project's SDC: {line!r}")
        j = i
        while j < n and not line[j].isspace():
            j += 1
        out.append(line[i:j])
        i = j
    return out


def _num(tok: str, line: str) -> float:
    try:
        return float(tok)
    except ValueError:
        raise SdcError(f"not a number {tok!r} in: {line!r}") from None


def _options(toks, line, flags=(), valued=()):
    """Split tokens after the command into ({option: value or True}, [positional])."""
    opts, pos, i = {}, [], 0
    while i < len(toks):
        t = toks[i]
        if t.startswith("-") and not re.fullmatch(r"-?[0-9.]+(e-?[0-9]+)?", t):
            if t in flags:
                opts[t] = True
                i += 1
            elif t in valued:
                if i + 1 >= len(toks):
                    raise SdcError(f"option {t} without a value in: {line!r}")
                opts[t] = toks[i + 1]
                i += 2
            else:
                raise SdcError(f"unknown option {t} in: {line!r}")
        else:
            pos.append(t)
            i += 1
    return opts, pos


def parse_sdc(text: str) -> dict:
    """Facts of an SDC text. Raises SdcError on any line it does not understand."""
    facts = {"clocks": [], "input_delay": [], "output_delay": [], "input_transition": [],
             "load": [], "derate": {}, "max_transition": [], "max_fanout": [],
             "max_capacitance": []}
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        if line.endswith("\\"):
            raise SdcError(f"continued lines are not used in the project's SDC: {line!r}")
        toks = _tokens(line)
        cmd, args = toks[0], toks[1:]
        if cmd == "create_clock":
            opts, pos = _options(args, line, valued=("-name", "-period", "-waveform"))
            if "-period" not in opts:
                raise SdcError(f"clock without a period: {line!r}")
            facts["clocks"].append({"name": opts.get("-name"),
                                    "period": _num(opts["-period"], line),
                                    "sources": pos})
        elif cmd in ("set_input_delay", "set_output_delay"):
            opts, pos = _options(args, line, flags=("-max", "-min", "-rise", "-fall"),
                                 valued=("-clock",))
            if len(pos) != 2:
                raise SdcError(f"expected a value and an object list: {line!r}")
            key = "input_delay" if cmd == "set_input_delay" else "output_delay"
            facts[key].append({"value": _num(pos[0], line), "clock": opts.get("-clock"),
                               "objects": pos[1],
                               "flags": sorted(k for k in opts if k != "-clock")})
        elif cmd in ("set_input_transition", "set_load", "set_max_transition",
                     "set_max_fanout", "set_max_capacitance"):
            opts, pos = _options(args, line, flags=("-max", "-min", "-rise", "-fall"))
            if len(pos) != 2:
                raise SdcError(f"expected a value and an object list: {line!r}")
            key = cmd[len("set_"):]
            facts[key].append({"value": _num(pos[0], line), "objects": pos[1],
                               "flags": sorted(opts)})
        elif cmd == "set_timing_derate":
            opts, pos = _options(args, line, flags=("-early", "-late", "-cell_delay",
                                                    "-net_delay", "-data", "-clock"))
            if len(pos) != 1:
                raise SdcError(f"expected one derate value: {line!r}")
            sides = [k for k in ("-early", "-late") if k in opts]
            if len(sides) != 1:
                raise SdcError(f"a derate line must name exactly one of -early/-late: {line!r}")
            extra = sorted(k for k in opts if k not in ("-early", "-late"))
            side = sides[0][1:]
            if side in facts["derate"]:
                raise SdcError(f"second {side} derate: {line!r}")
            facts["derate"][side] = {"value": _num(pos[0], line), "flags": extra}
        else:
            raise SdcError(f"command not understood: {line!r}")
    return facts


def read_sdc(path=SDC_FILE) -> dict:
    path = Path(path)
    if not path.is_file():
        raise SdcError(f"SDC file missing: {path}")
    return parse_sdc(path.read_text())

"""OpenSTA runs of the routed block, one per corner, and the reader of their reports.

scripts/openroad/sta.tcl prints sections between `ZUCAS_SECTION <name>` and
`ZUCAS_END <name>`; `check()` reads every one of them and returns the problems found. A
section that is missing, repeated or holds a line it does not understand is a problem, so a
truncated or garbled report fails; so does any violation. `check_corners()` judges every
corner's report on its own and fails when a required corner has none.
"""
import re
from pathlib import Path

from zucas.block import tools
from zucas.guard import Guard

SCRIPT = tools.REPO / "scripts" / "openroad" / "sta.tcl"
TOL = 1.5e-4      # paths printed with 4 digits (limits with 6): slack = limit - value to this
# Hang guard of one OpenSTA run (zucas/guard.py), per MB of the files it reads (Liberty,
# Verilog, SPEF, SDC). CPU time (user + system) measured at aab7be4 with scripts/guard_times.py
# on `python -m zucas.compare`: sta.tcl and power.tcl 0.06-0.10 s a corner on our adder (0.2 MB
# read), 0.39-0.46 s on the kit's adder (its 12.8 MB Liberty).
BASE_S = 2.0
MB_S = 0.2


def guard(what: str, files) -> Guard:
    """The hang guard of an OpenSTA run that reads `files` (absent ones count 0)."""
    mb = sum(Path(f).stat().st_size for f in files if f and Path(f).is_file()) / 1e6
    return Guard(what, round(mb, 3), "MB read", MB_S, BASE_S)


def run(corner, verilog, top, sdc, lef_macros, out: Path) -> str:
    """One OpenSTA run at one corner: corner = (name, liberty, spef or ""). Returns the
    report text (also in out/sta_report_<name>.txt). A missing SDC or Liberty or a tool
    failure raises ToolError."""
    out = Path(out)
    name, lib, spef = corner
    if not Path(lib).is_file():
        raise tools.ToolError(f"Liberty missing: {lib}")
    if spef and not Path(spef).is_file():
        raise tools.ToolError(f"SPEF missing: {spef}")
    if not Path(sdc).is_file():
        raise tools.ToolError(f"SDC file missing: {sdc}")
    cfg = {"corners": [[name, str(lib), str(spef) if spef else ""]],
           "verilog": verilog, "top": top, "sdc": sdc, "lef_macros": sorted(lef_macros)}
    config = out / f"sta_config_{name}.tcl"
    config.write_text(tools.tcl_set_lines(cfg))
    report = out / f"sta_report_{name}.txt"
    report.unlink(missing_ok=True)
    hang = guard(f"OpenSTA at {name}", [lib, spef, verilog, sdc])
    return tools.run(["sta", "-no_init", "-no_splash", "-exit", SCRIPT], report,
                     cwd=out, env={"ZUCAS_STA_CONFIG": str(config)}, guard=hang)


def run_corners(corner_files, verilog, top, sdc, lef_macros, out: Path) -> dict:
    """One OpenSTA run per corner (scripts/openroad/sta.tcl says why):
    corner_files = [(name, liberty, spef)]. Returns {name: report text}."""
    names = [c[0] for c in corner_files]
    if len(set(names)) != len(names):
        raise tools.ToolError(f"corner named twice: {names}")
    return {c[0]: run(c, verilog, top, sdc, lef_macros, out) for c in corner_files}


def _sections(text, problems):
    secs, cur, name = {}, None, None
    outside = []
    for line in text.splitlines():
        m = re.fullmatch(r"ZUCAS_SECTION (.+)", line)
        if m:
            if cur is not None:
                problems.append(f"section {name!r} not closed before {m.group(1)!r}")
            name, cur = m.group(1), []
            continue
        m = re.fullmatch(r"ZUCAS_END (.+)", line)
        if m:
            if cur is None or m.group(1) != name:
                problems.append(f"unexpected end of section {m.group(1)!r}")
            else:
                if name in secs:
                    problems.append(f"section {name!r} repeated")
                secs[name] = cur
            cur, name = None, None
            continue
        if cur is not None:
            cur.append(line)
        else:
            outside.append(line)
    if cur is not None:
        problems.append(f"section {name!r} not closed (report truncated?)")
    return secs, outside


def _paths(lines, kind, problems, label, judge=True):
    """Paths of a report_checks section: [{'start', 'end', 'arrival', 'required', 'slack',
    'state'}]. kind 'max' (setup) or 'min' (hold). judge=False: a violated path is read, not
    counted as a problem (the kit comparison reports slacks, zucas/compare/block.py)."""
    text = "\n".join(lines)
    if "No paths found" in text:
        problems.append(f"{label}: no paths found")
        return []
    chunks = re.split(r"^Startpoint: ", text, flags=re.M)
    if chunks[0].strip():
        problems.append(f"{label}: text before the first path: {chunks[0].strip()[:80]!r}")
    paths = []
    for ch in chunks[1:]:
        start = ch.split("\n", 1)[0].split(" ")[0]
        end = re.search(r"^Endpoint: (\S+)", ch, re.M)
        ptype = re.search(r"^Path Type: (\w+)", ch, re.M)
        arr = re.findall(r"^\s+(-?[\d.]+)\s+data arrival time\s*$", ch, re.M)
        req = re.findall(r"^\s+(-?[\d.]+)\s+data required time\s*$", ch, re.M)
        sl = re.findall(r"^\s+(-?[\d.]+)\s+slack \((MET|VIOLATED)\)\s*$", ch, re.M)
        if not (end and ptype and arr and req and len(sl) == 1):
            problems.append(f"{label}: path from {start} not understood")
            continue
        if ptype.group(1) != kind:
            problems.append(f"{label}: path type {ptype.group(1)}, expected {kind}")
        a, r = float(arr[0]), float(req[0])
        s, state = float(sl[0][0]), sl[0][1]
        want = r - a if kind == "max" else a - r
        if abs(want - s) > TOL:
            problems.append(f"{label}: slack {s} of {end.group(1)} != {want:.4f}")
        if judge and (state != "MET" or s < 0):
            problems.append(f"{label}: {start} -> {end.group(1)} slack {s} ({state})")
        paths.append({"start": start, "end": end.group(1), "arrival": a, "required": r,
                      "slack": s, "state": state})
    return paths


LIMIT_BLOCKS = ("max slew", "max fanout", "max capacitance")
# what is judged at each corner: setup and hold on every path to an output, and the limits
KINDS = ("setup", "hold") + LIMIT_BLOCKS
COUNT_KIND = {"setup_violations": "setup", "hold_violations": "hold",
              "max_slew_violations": "max slew", "max_fanout_violations": "max fanout",
              "max_capacitance_violations": "max capacitance"}


def worst_slack(slacks):
    """The worst (least) of some slacks; None when there are none."""
    slacks = list(slacks)
    return min(slacks) if slacks else None


def _limits(lines, problems, corner):
    """The worst pin of each limit check (report_check_types -verbose)."""
    found = {}
    i, n = 0, len(lines)
    while i < n:
        line = lines[i].strip()
        if not line:
            i += 1
            continue
        if line in LIMIT_BLOCKS:
            block = line
            body = []
            i += 1
            while i < n and lines[i].strip() not in LIMIT_BLOCKS:
                body.append(lines[i])
                i += 1
            t = "\n".join(body)
            pin = re.search(r"^Pin (\S+)(?: [\^v])?\s*(?:\(corner (\S+)\))?\s*$", t, re.M)
            lim = re.search(rf"^{block}\s+(-?[\d.]+)\s*$", t, re.M)
            act = re.search(r"^(slew|fanout|capacitance)\s+(-?[\d.]+)\s*$", t, re.M)
            sl = re.search(r"^Slack\s+(-?[\d.]+) \((MET|VIOLATED)\)\s*$", t, re.M)
            if not (pin and lim and act and sl):
                problems.append(f"limits: {block} block not understood")
                continue
            if pin.group(2) and pin.group(2) != corner:
                problems.append(f"limits: {block} reported at corner {pin.group(2)}")
            limit, actual, slack = float(lim.group(1)), float(act.group(2)), float(sl.group(1))
            if abs((limit - actual) - slack) > TOL:
                problems.append(f"limits: {block} slack {slack} != {limit} - {actual}")
            if sl.group(2) != "MET" or slack < 0 or actual > limit:
                problems.append(f"limits: {block} on {pin.group(1)}: {actual} > {limit} "
                                f"({sl.group(2)})")
            if block in found:
                problems.append(f"limits: {block} reported twice")
            found[block] = {"pin": pin.group(1), "limit": limit, "actual": actual,
                            "slack": slack, "state": sl.group(2)}
            continue
        problems.append(f"limits: line not understood: {line[:80]!r}")
        i += 1
    for b in LIMIT_BLOCKS:
        if b not in found:
            problems.append(f"limits: no {b} check reported (no limit set?)")
    return found


def check(text: str, *, corner, outputs, power_ports, lef_macros, need_spef=True):
    """Problems in the STA report of one corner (empty list = pass) and a summary."""
    problems, summary = [], {"corner": corner}
    secs, outside = _sections(text, problems)
    lines_out = [l for l in outside if l.strip()]
    if not lines_out or lines_out[-1] != "ZUCAS_STA_DONE":
        problems.append("report does not end with ZUCAS_STA_DONE (truncated or crashed)")
    for l in lines_out:
        if l == "ZUCAS_STA_DONE":
            continue
        if re.match(r"(Error|Warning)", l, re.I) or "black box" in l or "ZUCAS_STA_ERROR" in l:
            problems.append(f"tool message: {l[:120]}")
        else:
            problems.append(f"line outside the sections: {l[:120]!r}")
    want = ["lib_cells", "link", "parasitics", "check_setup", f"setup {corner}",
            f"hold {corner}", f"limits {corner}", f"counts {corner}"]
    for w in want:
        if w not in secs:
            problems.append(f"section {w!r} missing")
    for s in secs:
        if s not in want:
            problems.append(f"unexpected section {s!r}")

    if "lib_cells" in secs:
        found = set()
        for l in secs["lib_cells"]:
            m = re.fullmatch(r"(FOUND|MISSING) (\S+)", l.strip())
            if not m:
                problems.append(f"lib_cells: line not understood: {l!r}")
            elif m.group(1) == "MISSING":
                problems.append(f"LEF macro {m.group(2)} has no Liberty cell")
            else:
                found.add(m.group(2))
        if found != set(lef_macros):
            problems.append(f"lib_cells: found {sorted(found)} != LEF macros {sorted(lef_macros)}")
    if "link" in secs:
        n_lines, count = 0, None
        for l in secs["link"]:
            m = re.fullmatch(r"(LINKED|UNLINKED) (\S+) (\S+)", l.strip())
            m2 = re.fullmatch(r"INSTANCES (\d+)", l.strip())
            if m:
                n_lines += 1
                if m.group(1) == "UNLINKED":
                    problems.append(f"instance {m.group(2)} of {m.group(3)} not linked")
            elif m2:
                count = int(m2.group(1))
            else:
                problems.append(f"link: line not understood: {l!r}")
        if count is None or count != n_lines or count == 0:
            problems.append(f"link: instance count {count} != {n_lines} listed")
        summary["instances"] = count
    if "parasitics" in secs:
        seen = {}
        for l in secs["parasitics"]:
            m = re.fullmatch(r"(SPEF|NONE) (\S+)(?: (\S+))?", l.strip())
            if not m:
                problems.append(f"parasitics: line not understood: {l!r}")
                continue
            if m.group(2) in seen:
                problems.append(f"parasitics: corner {m.group(2)} listed twice")
            seen[m.group(2)] = m.group(1)
        if set(seen) - {corner}:
            problems.append(f"parasitics: other corners listed {sorted(set(seen) - {corner})}")
        if corner not in seen:
            problems.append(f"parasitics: corner {corner} not listed")
        elif seen[corner] == "NONE" and need_spef:
            problems.append(f"parasitics: no SPEF read at {corner}")
        summary["spef"] = seen
    if "check_setup" in secs:
        ls = [l for l in secs["check_setup"] if l.strip()]
        i = 0
        while i < len(ls):
            m = re.fullmatch(r"Warning: There (?:are|is) (\d+) unconstrained endpoints?\.", ls[i].strip())
            if m:
                names = []
                i += 1
                while i < len(ls) and ls[i].startswith(" "):
                    names.append(ls[i].strip())
                    i += 1
                if len(names) != int(m.group(1)):
                    problems.append(f"check_setup: {m.group(1)} unconstrained endpoints, "
                                    f"{len(names)} listed")
                bad = [x for x in names if x not in power_ports]
                if bad:
                    problems.append(f"check_setup: unconstrained endpoints {bad}")
                continue
            problems.append(f"check_setup: {ls[i].strip()[:120]}")
            i += 1
    for kind, key in (("max", "setup"), ("min", "hold")):
        name = f"{key} {corner}"
        if name not in secs:
            continue
        paths = _paths(secs[name], kind, problems, name)
        ends = [p["end"] for p in paths]
        if sorted(ends) != sorted(set(outputs)):
            problems.append(f"{name}: endpoints {sorted(ends)} != outputs {sorted(outputs)}")
        wns = worst_slack(p["slack"] for p in paths)
        if wns is not None:
            summary[f"{key}_wns"] = wns
    if f"limits {corner}" in secs:
        summary["limits"] = _limits(secs[f"limits {corner}"], problems, corner)
    if f"counts {corner}" in secs:
        got = {}
        for l in secs[f"counts {corner}"]:
            m = re.fullmatch(r"(\w+) (\d+)", l.strip())
            if not m or m.group(1) not in COUNT_KIND:
                problems.append(f"counts: line not understood: {l!r}")
                continue
            if m.group(1) in got:
                problems.append(f"counts: {m.group(1)} twice")
            got[m.group(1)] = int(m.group(2))
        for k in COUNT_KIND:
            if k not in got:
                problems.append(f"counts: {k} missing")
            elif got[k] != 0:
                problems.append(f"counts: {k} = {got[k]}")
        summary["counts"] = got
    return problems, summary


def failing(corner_summary) -> set:
    """The kinds (KINDS) that fail in one corner's summary, from its values: a negative
    slack, a VIOLATED limit or a non-zero violation count. A kind whose value is missing
    counts as failing."""
    bad = set()
    for key in ("setup", "hold"):
        wns = corner_summary.get(f"{key}_wns")
        if wns is None or wns < 0:
            bad.add(key)
    lim = corner_summary.get("limits", {})
    for b in LIMIT_BLOCKS:
        v = lim.get(b)
        if v is None or v["slack"] < 0 or v["state"] != "MET" or v["actual"] > v["limit"]:
            bad.add(b)
    counts = corner_summary.get("counts", {})
    for k, kind in COUNT_KIND.items():
        if counts.get(k) != 0:
            bad.add(kind)
    return bad


def check_corners(reports: dict, *, required, setup_corner, hold_corner, outputs,
                  power_ports, lef_macros, need_spef=True):
    """Problems in the reports of the block's corners ({corner: report text}) and a
    summary. Every corner in `required` must have a report; each report is judged on its
    own (setup, hold and the three limits). The summary names the setup slack at
    setup_corner and the hold slack at hold_corner (the specification, section 8.1)."""
    problems, summary = [], {"corners": {}}
    for c in required:
        if c not in reports:
            problems.append(f"{c}: not timed (no Liberty for this corner)")
    for c, text in reports.items():
        p, s = check(text, corner=c, outputs=outputs, power_ports=power_ports,
                     lef_macros=lef_macros, need_spef=need_spef)
        problems += [f"{c}: {x}" for x in p]
        s["failing"] = sorted(failing(s))
        summary["corners"][c] = s
    for key, c in (("setup", setup_corner), ("hold", hold_corner)):
        wns = summary["corners"].get(c, {}).get(f"{key}_wns")
        summary[f"{key}_slack"] = {"corner": c, "slack": wns}
        if wns is None and c in required:
            problems.append(f"{c}: no {key} slack (the {key} corner of section 8.1)")
    words = []
    for key in ("setup", "hold"):
        v = summary[f"{key}_slack"]
        words.append(f"{key} slack at {v['corner']}: "
                     + ("not timed" if v["slack"] is None else f"{v['slack']:.4f} ns"))
    for c, s in summary["corners"].items():
        lim = s.get("limits", {})
        words.append(f"{c} limit slack: " + ", ".join(
            f"{b} {lim[b]['slack']:g} ({lim[b]['actual']:g} of {lim[b]['limit']:g} on "
            f"{lim[b]['pin']})" for b in LIMIT_BLOCKS if b in lim))
    summary["headline"] = "; ".join(words)
    return problems, summary

"""The block row of the kit comparison (issue 7, part 3; issue 13, part 3): our block
(zucas_block, from zucas/block/netlist.py: the specification, section 8) and the same function
of sky130_fd_sc_hd cells (kit_block, zucas/compare/kitblock.py), each placed, routed and
timed by the block flow's own modules with the same SDC (block/zucas_block.sdc), RC rule pairs
(zucas/block/corners.py) and floorplan rule (zucas/block/pnr.py), then their figures read
back:

- core area: the core box of the floorplan, read from the routed DEF's ROW lines; and the sum
  of the netlist's cell areas (LEF SIZE), taps placed by the flow given apart;
- worst setup path (least slack) at ss_100C_1v60 and at tt_025C_1v80, worst hold at
  ff_n40C_1v95: scripts/openroad/sta.tcl, one run per corner (zucas/block/sta.py);
- total power at tt_025C_1v80: scripts/openroad/power.tcl (OpenSTA report_power), with
  `set_power_activity -input -activity ACTIVITY -duty DUTY` on both blocks.

Reported, not gated: a slack below zero is a figure. What is not read in full (a report
section missing, repeated or holding a line not understood, a tool message, an instance not
linked, a taps problem, a corner not timed) raises CompareError: no figure is made up.
"""
import json
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from zucas.block import corners, flow, netlist, pnr, sdc, sta, taps, tools
from zucas.compare import CompareError, kitblock
from zucas.guard import Guard

REPO = tools.REPO
POWER_SCRIPT = REPO / "scripts" / "openroad" / "power.tcl"
ACTIVITY = 0.1            # transitions per period of the SDC's clock, on every input port
DUTY = 0.5
POWER_CORNER = "tt_025C_1v80"
HOLD_CORNER = corners.HOLD_CORNER
PERIOD_CHECK = corners.SETUP_CORNER      # "meets 5.0 ns": setup slack >= 0 at this corner
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
POWER_KINDS = ("internal", "switching", "leakage", "total")
REL = 1e-4                # power columns are printed with 7 significant digits
# Hang guard of `openroad -version` and `sta -version` (zucas/guard.py): CPU time (user +
# system) measured at aab7be4 with scripts/guard_times.py on `python -m zucas.compare`, 0.03 s
# and 0.00 s.
VERSION_S = 2.0


@dataclass
class BlockFigures:
    """Figures of one block (areas in um^2, times in ns, power in W)."""
    label: str
    top: str
    masters: dict                  # cell -> count in the netlist
    cell_area: float
    taps: tuple                    # (count, area) of the taps the flow placed
    core: tuple                    # (x0, y0, x1, y1) um
    core_area: float
    rows: int
    setup: dict                    # corner -> worst path {'start','end','arrival','slack',...}
    hold: dict                     # corner -> worst path
    power: dict                    # {'internal','switching','leakage','total'} at POWER_CORNER
    failing: dict                  # corner -> section 8.1 checks failing there (sta.failing)
    files: dict = field(default_factory=dict)    # figure -> report file

    @property
    def meets_period(self):
        """Setup slack >= 0 at ss_100C_1v60: the 5.0 ns period of section 8.1 is met."""
        return self.setup[PERIOD_CHECK]["slack"] >= 0


# --- reading the figures back -------------------------------------------------------------------
def worst_path(paths):
    """The path with the least slack (the first of equals, in report order)."""
    paths = list(paths)
    if not paths:
        raise CompareError("no paths to take the worst of")
    best = paths[0]
    for p in paths[1:]:
        if p["slack"] < best["slack"]:
            best = p
    return best


def read_core(def_text: str, row_h: float, floorplan=None) -> dict:
    """The core box from the DEF's ROW lines: rows of one length, stacked by row_h from the
    lowest. floorplan: the box pnr.floorplan() asked for, which must be the one read."""
    try:
        dbu, rows, _ = taps.read_def(def_text)
    except taps.TapError as e:
        raise CompareError(f"DEF: {e}") from e
    xs = {(x0, x1) for _, x0, _, x1 in rows}
    if len(xs) != 1:
        raise CompareError(f"DEF rows of different extents: {sorted(xs)}")
    (x0, x1), = xs
    ys = sorted(y for _, _, y, _ in rows)
    h = round(row_h * dbu)
    if ys != [ys[0] + k * h for k in range(len(ys))]:
        raise CompareError(f"DEF rows not stacked by {row_h} um: {ys}")
    box = (x0 / dbu, ys[0] / dbu, x1 / dbu, (ys[-1] + h) / dbu)
    box = tuple(round(v, 4) for v in box)
    if floorplan is not None and any(abs(a - b) > 1e-6 for a, b in zip(box, floorplan)):
        raise CompareError(f"DEF core {box} is not the floorplan's {tuple(floorplan)}")
    area = round((box[2] - box[0]) * (box[3] - box[1]), 4)
    return {"core": box, "core_area": area, "rows": len(rows)}


BLACK_BOX = re.compile(r"Warning \d+: .*, module (\S+) not found\. Creating black box for (\S+)\.")


def _outside(outside, physical, done, label):
    """Lines outside the sections: the end marker last, and nothing else but OpenSTA's
    black-box warning for a physical-only cell (tap or fill without a Liberty cell)."""
    lines = [l for l in outside if l.strip()]
    if not lines or lines[-1] != done:
        raise CompareError(f"{label}: report does not end with {done} (truncated or crashed)")
    for l in lines[:-1]:
        m = BLACK_BOX.fullmatch(l.strip())
        if not (m and m.group(1) in physical):
            raise CompareError(f"{label}: line outside the sections: {l[:120]!r}")


def _need(secs, names, label):
    for n in names:
        if n not in secs:
            raise CompareError(f"{label}: section {n!r} missing")
    extra = sorted(set(secs) - set(names))
    if extra:
        raise CompareError(f"{label}: unexpected sections {extra}")


def read_sta(text: str, *, corner, outputs, instances: dict, physical, label="") -> dict:
    """The figures of one corner's sta.tcl report: worst setup and hold path (every output
    an endpoint), and the section 8.1 checks that fail there. instances: netlist instance ->
    master (each must be linked); physical: masters that may stay unlinked (taps, fills)."""
    label = f"{label} {corner}".strip()
    problems = []
    secs, outside = sta._sections(text, problems)
    if problems:
        raise CompareError(f"{label}: " + "; ".join(problems))
    _outside(outside, set(physical), "ZUCAS_STA_DONE", label)
    _need(secs, ["lib_cells", "link", "parasitics", "check_setup", f"setup {corner}",
                 f"hold {corner}", f"limits {corner}", f"counts {corner}"], label)
    linked, count = {}, None
    for l in secs["link"]:
        m = re.fullmatch(r"(LINKED|UNLINKED) (\S+) (\S+)", l.strip())
        m2 = re.fullmatch(r"INSTANCES (\d+)", l.strip())
        if m:
            if m.group(1) == "UNLINKED" and m.group(3) not in physical:
                raise CompareError(f"{label}: instance {m.group(2)} of {m.group(3)} not linked")
            if m.group(1) == "LINKED":
                linked[m.group(2)] = m.group(3)
        elif m2 and count is None:
            count = int(m2.group(1))
        else:
            raise CompareError(f"{label}: link: line not understood: {l!r}")
    n_listed = sum(1 for l in secs["link"] if l.startswith(("LINKED", "UNLINKED")))
    if count != n_listed:
        raise CompareError(f"{label}: link: instance count {count} != {n_listed} listed")
    wrong = {i: m for i, m in instances.items() if linked.get(i) != m}
    if wrong:
        raise CompareError(f"{label}: netlist instances not linked to their cells: {wrong}")
    spef = [l.strip() for l in secs["parasitics"] if l.strip()]
    if len(spef) != 1 or not re.fullmatch(rf"SPEF {re.escape(corner)} \S+", spef[0]):
        raise CompareError(f"{label}: parasitics: no SPEF of {corner} read ({spef})")
    out = {"spef": spef[0].split()[2]}
    for kind, key in (("max", "setup"), ("min", "hold")):
        paths = sta._paths(secs[f"{key} {corner}"], kind, problems, f"{key} {corner}",
                           judge=False)
        for p in paths:
            if (p["state"] == "VIOLATED") != (p["slack"] < 0):
                problems.append(f"{key}: slack {p['slack']} labelled {p['state']}")
        ends = sorted(p["end"] for p in paths)
        if ends != sorted(outputs):
            problems.append(f"{key}: endpoints {ends} != outputs {sorted(outputs)}")
        if problems:
            raise CompareError(f"{label}: " + "; ".join(problems))
        out[key] = worst_path(paths)
    limit_problems = []
    limits = sta._limits(secs[f"limits {corner}"], limit_problems, corner)
    if len(limits) != len(sta.LIMIT_BLOCKS):
        raise CompareError(f"{label}: " + "; ".join(limit_problems))
    counts = {}
    for l in secs[f"counts {corner}"]:
        m = re.fullmatch(r"(\w+) (\d+)", l.strip())
        if not m or m.group(1) not in sta.COUNT_KIND or m.group(1) in counts:
            raise CompareError(f"{label}: counts: line not understood: {l!r}")
        counts[m.group(1)] = int(m.group(2))
    if set(counts) != set(sta.COUNT_KIND):
        raise CompareError(f"{label}: counts: {sorted(set(sta.COUNT_KIND) - set(counts))} missing")
    summary = {"setup_wns": out["setup"]["slack"], "hold_wns": out["hold"]["slack"],
               "limits": limits, "counts": counts}
    out["failing"] = sorted(sta.failing(summary))
    return out


def read_power(text: str, *, corner, inputs, density, physical=(), label="") -> dict:
    """Total power of one power.tcl report: {'internal','switching','leakage','total'} (W).
    Every input port's load pins must show the stated activity (density, transitions per
    second; duty DUTY); the groups must add up to the total, and the total and its switching
    part must be above zero."""
    label = f"{label} power {corner}".strip()
    problems = []
    secs, outside = sta._sections(text, problems)
    if problems:
        raise CompareError(f"{label}: " + "; ".join(problems))
    _outside(outside, set(physical), "ZUCAS_POWER_DONE", label)
    _need(secs, ["activity", f"power {corner}"], label)
    seen = set()
    for l in secs["activity"]:
        m = re.fullmatch(r"ACTIVITY (\S+) (\S+) ([-+\d.eE]+) ([-+\d.eE]+) (\w+)", l.strip())
        if not m:
            raise CompareError(f"{label}: activity: line not understood: {l!r}")
        d, duty = float(m.group(3)), float(m.group(4))
        if abs(d - density) > 1e-3 * density or abs(duty - DUTY) > 1e-3:
            raise CompareError(f"{label}: {m.group(1)} -> {m.group(2)} activity {d:g}/s duty "
                               f"{duty}, not {density:g}/s and {DUTY}")
        seen.add(m.group(1))
    if seen != set(inputs):
        raise CompareError(f"{label}: activity shown for {sorted(seen)}, inputs {sorted(inputs)}")
    try:
        data = json.loads("\n".join(secs[f"power {corner}"]))
    except json.JSONDecodeError as e:
        raise CompareError(f"{label}: power report not understood: {e}") from None
    if not isinstance(data, dict) or set(data) != set(POWER_GROUPS) | {"Total"}:
        got = sorted(data) if isinstance(data, dict) else data
        raise CompareError(f"{label}: power groups {got}")
    vals = {}
    for g, row in data.items():
        if not isinstance(row, dict) or set(row) != set(POWER_KINDS) or not all(
                isinstance(row[k], (int, float)) and row[k] >= 0 for k in POWER_KINDS):
            raise CompareError(f"{label}: power row {g} not understood: {row}")
        vals[g] = {k: float(row[k]) for k in POWER_KINDS}
    tot = vals["Total"]

    def near(a, b):
        return abs(a - b) <= REL * max(abs(a), abs(b)) + 1e-15
    if not near(tot["internal"] + tot["switching"] + tot["leakage"], tot["total"]):
        raise CompareError(f"{label}: total {tot['total']} != internal + switching + leakage")
    for k in POWER_KINDS:
        if not near(sum(vals[g][k] for g in POWER_GROUPS), tot[k]):
            raise CompareError(f"{label}: the groups' {k} power does not add up to the total")
    if not (tot["total"] > 0 and tot["switching"] > 0):
        raise CompareError(f"{label}: total {tot['total']} W, switching {tot['switching']} W: "
                           "no activity reached the cells")
    return tot


# --- running the flow's modules -----------------------------------------------------------------
def build(setup: flow.Setup, out: Path) -> dict:
    """Netlist (checked on every input vector) -> OpenROAD (pnr.run, one SPEF per corner with
    its paired RC rules) -> the taps check. Returns pnr.run's result."""
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        netlist.truth_check(setup.block)
        setup.verilog.write_text(netlist.verilog(setup.block))
        rcx = []
        for c, _ in corners.CORNER_RC:
            rules = corners.rc_rules(c)
            if not rules.is_file():
                raise CompareError(f"RC rules missing: {rules}")
            rcx.append((c, rules))
        routed = pnr.run(setup, out, rcx)
        widths = {m: v["size"][0] for m, v in setup.lef["macros"].items()}
        problems, _ = taps.check_file(routed["def"], setup.tap, widths)
    except (tools.ToolError, netlist.NetlistError, taps.TapError, ValueError, OSError) as e:
        raise CompareError(f"{setup.top}: {type(e).__name__}: {e}") from e
    if problems:
        raise CompareError(f"{setup.top}: taps: " + "; ".join(problems))
    return routed


def run_power(corner, liberty, spef, verilog, top, sdc_file, out: Path) -> str:
    """One power.tcl run; returns its report text (also out/power_report_<corner>.txt)."""
    out = Path(out)
    cfg = {"corner": corner, "liberty": str(liberty), "spef": str(spef), "verilog": verilog,
           "top": top, "sdc": sdc_file, "activity": ACTIVITY, "duty": DUTY}
    config = out / f"power_config_{corner}.tcl"
    config.write_text(tools.tcl_set_lines(cfg))
    report = out / f"power_report_{corner}.txt"
    report.unlink(missing_ok=True)
    hang = sta.guard(f"OpenSTA power at {corner}", [liberty, spef, verilog, sdc_file])
    return tools.run(["sta", "-no_init", "-no_splash", "-exit", POWER_SCRIPT], report, cwd=out,
                     env={"ZUCAS_POWER_CONFIG": str(config)}, guard=hang)


def time_block(setup: flow.Setup, routed: dict, out: Path, corners_wanted=None) -> dict:
    """sta.tcl at each wanted corner (default: every corner of corners.py; each needs its
    Liberty in setup.libs) and power.tcl at POWER_CORNER. Returns {'sta': {corner: text},
    'power': text or None}."""
    libs = dict(setup.libs)
    want = [c for c, _ in corners.CORNER_RC] if corners_wanted is None else list(corners_wanted)
    missing = [c for c in want if c not in libs]
    if missing:
        raise CompareError(f"{setup.top}: no Liberty for {missing}: not timed")
    cs = [(c, libs[c], routed["spef"][c]) for c in want]
    macros = sorted(set(setup.instance_masters))
    try:
        reports = sta.run_corners(cs, routed["verilog"], setup.top, setup.sdc, macros, out)
        power = None
        if POWER_CORNER in want:
            power = run_power(POWER_CORNER, libs[POWER_CORNER], routed["spef"][POWER_CORNER],
                              routed["verilog"], setup.top, setup.sdc, out)
    except tools.ToolError as e:
        raise CompareError(f"{setup.top}: {e}") from e
    return {"sta": reports, "power": power}


def figures(label: str, setup: flow.Setup, routed: dict, timed: dict, out: Path) -> BlockFigures:
    """Read the figures of one block back from its DEF and reports."""
    out = Path(out)
    macros = setup.lef["macros"]
    masters = {}
    for m in setup.instance_masters:
        masters[m] = masters.get(m, 0) + 1
    lost = sorted(m for m in set(masters) | {setup.tap} if m not in macros)
    if lost:
        raise CompareError(f"{setup.top}: no LEF MACRO for {lost}")
    cell_area = round(sum(n * macros[m]["size"][0] * macros[m]["size"][1]
                          for m, n in masters.items()), 4)
    def_text = Path(routed["def"]).read_text()
    core = read_core(def_text, setup.row_h, routed["floorplan"]["core"])
    _, _, comps = taps.read_def(def_text)
    n_taps = sum(1 for name, m, _, _ in comps if m == setup.tap and name.startswith(taps.PREFIXES))
    tap_area = round(n_taps * macros[setup.tap]["size"][0] * macros[setup.tap]["size"][1], 4)
    inst = {i: _master(setup, s) for i, s, _ in setup.block.instances}
    physical = {setup.tap, *setup.fillers}
    per = {c: read_sta(t, corner=c, outputs=list(setup.block.outputs), instances=inst,
                       physical=physical, label=setup.top) for c, t in timed["sta"].items()}
    facts = sdc.read_sdc(setup.sdc)
    if len(facts["clocks"]) != 1:
        raise CompareError(f"SDC {setup.sdc}: expected one clock, found {facts['clocks']}")
    period_ns = facts["clocks"][0]["period"]
    power = None
    if timed.get("power") is not None:
        power = read_power(timed["power"], corner=POWER_CORNER, inputs=list(setup.block.inputs),
                           density=ACTIVITY / (period_ns * 1e-9), physical=physical,
                           label=setup.top)
    files = {f"sta {c}": str(out / f"sta_report_{c}.txt") for c in per}
    files["def"] = str(routed["def"])
    if power is not None:
        files[f"power {POWER_CORNER}"] = str(out / f"power_report_{POWER_CORNER}.txt")
    return BlockFigures(label=label, top=setup.top, masters=masters, cell_area=cell_area,
                 taps=(n_taps, tap_area), core=core["core"], core_area=core["core_area"],
                 rows=core["rows"], setup={c: per[c]["setup"] for c in per},
                 hold={c: per[c]["hold"] for c in per}, power=power,
                 failing={c: per[c]["failing"] for c in per}, files=files)


def _master(setup, short):
    return netlist.library(setup.block)[short].name


def blocks(work: Path, *, lef_dir=None, lib_dir=None, gds_dir=None, log=print) -> dict:
    """Build, time and read both blocks at every corner: {'ours': BlockFigures, 'kit':
    BlockFigures, 'fast': the kit block's late-carry pins {'xor2_1': (pin, wins, entries), ...},
    'settings': {label: layout settings}} (folders work/ours and work/kit)."""
    work = Path(work).resolve()
    t0 = time.monotonic()
    ours_out, kit_out = work / "ours", work / "kit"
    for d in (ours_out, kit_out):
        d.mkdir(parents=True, exist_ok=True)
    try:
        ours = flow.project_setup(ours_out, lef_dir=lef_dir, lib_dir=lib_dir, gds_dir=gds_dir)
    except (tools.ToolError, OSError, ValueError) as e:
        raise CompareError(f"our block's inputs: {e}") from e
    if ours.missing_corners:
        raise CompareError("our block cannot be timed at every corner: no Liberty "
                           + ", ".join(str(p) for _, p in ours.missing_corners))
    kit_setup = kitblock.setup(kit_out)
    _, fast = kitblock.kit_block()
    res = {"fast": fast, "settings": {
        "ours": settings_of(ours, "`zucas/tech.py` (the template's routing tracks)"),
        "kit": settings_of(kit_setup, "the kit flow's `platforms/sky130hd/make_tracks.tcl` "
                                      "(site, tap, -distance, fill cells and rail width from "
                                      "its `config.mk`, `tapcell.tcl` and `pdn.tcl`)")}}
    for label, s, out in (("ours", ours, ours_out), ("kit", kit_setup, kit_out)):
        routed = build(s, out)
        timed = time_block(s, routed, out)
        res[label] = figures(label, s, routed, timed, out)
        log(f"compare: block {s.top} built and timed ({time.monotonic() - t0:.1f} s)")
    return res


# --- the Markdown section -----------------------------------------------------------------------
def tool_versions(work: Path) -> dict:
    """`openroad -version` and `sta -version`, as the tools print them."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    out = {}
    for tool in ("openroad", "sta"):
        try:
            v = tools.run([tool, "-version"], work / f"{tool}_version.txt",
                          guard=Guard(f"{tool} -version", 1, "runs", VERSION_S, 0)).strip()
        except tools.ToolError as e:
            raise CompareError(str(e)) from e
        if not v or "\n" in v:
            raise CompareError(f"{tool} -version printed {v!r}")
        out[tool] = v
    return out


def _us(w):
    return f"{w * 1e6:.4g}"


def _path(p):
    return f"{p['slack']:.4f} ({p['start']} -> {p['end']}, arrival {p['arrival']:.4f})"


def _rel(p):
    try:
        return str(Path(p).resolve().relative_to(REPO))
    except ValueError:
        return str(p)


def _cells(a: BlockFigures):
    return ", ".join(f"{n} {m}" for m, n in sorted(a.masters.items()))


def section(ours: BlockFigures, kit: BlockFigures, fast: dict, *, commit: str, command: str,
            versions: dict, settings: dict) -> list:
    """The "Block" section of docs/kit_comparison.md: one row per block, the sentence on the
    5.0 ns period at ss for each, and where every figure comes from. settings: label ->
    {'site', 'row_h', 'tap', 'tap_distance', 'fillers', 'tracks'}."""
    rows = (ours, kit)
    for a in rows:
        need = [PERIOD_CHECK, "tt_025C_1v80"]
        if any(c not in a.setup for c in need) or HOLD_CORNER not in a.hold or a.power is None:
            raise CompareError(f"{a.top}: a figure is missing (setup at {need}, hold at "
                               f"{HOLD_CORNER}, power at {POWER_CORNER}): not timed at every "
                               "corner")
    L = ["", "## Block: the block of section 8 (adder, mux stage, and-or stage), ours against the "
         "same function of kit cells", "",
         f"Made at commit {commit} by `{command}`, with {versions['openroad']} (OpenROAD) and "
         f"OpenSTA {versions['sta']}. Reported, not gated.", "",
         f"- Ours: `{ours.top}` (`zucas/block/netlist.py`, the specification, section 8: "
         "{cout, s} = a + b + cin, y[i] = sel ? s[i] : a[i], z = (y[3] & cout) | en, and the "
         f"group-propagate port p): {_cells(ours)}.",
         f"- Kit: `{kit.top}` (`zucas/compare/kitblock.py`), the same function of single-rail "
         f"`sky130_fd_sc_hd` cells, wired as ours (`mux2_1` A0 = a[i], A1 = s[i], S = sel; "
         f"`a21o_1` A1 = y[3], A2 = cout, B1 = en): {_cells(kit)}. The kit's `inv_1` is not "
         "used: these cells take and give single-rail signals, the block's ports are "
         "single-rail, nothing reads a complement and each kit cell drives its port through "
         "its own output stage, so an inverter would be a dead cell (ours uses `inv_1` for "
         "the inputs' complements and to drive each port from a DCVS complement output). "
         "The late carry goes to the "
         "input the kit's tt Liberty shows fastest (the least of the greater of cell_rise and "
         "cell_fall at the most table entries): "
         + "; ".join(f"`{s}` pin {p} ({w} of {n} entries)" for s, (p, w, n) in fast.items()) + ".",
         "- The same flow for both (`zucas/compare/block.py` runs the block flow's modules): "
         "OpenROAD `scripts/openroad/pnr.tcl` with the floorplan rule of `zucas/block/pnr.py` "
         "(utilisation 0.45, 6-site and 1-row margins), taps by `tapcell` at both row ends and "
         "every `-distance`, the same PDN, placement and routing on met1-met4, one SPEF per "
         "corner with its RC rules (`zucas/block/corners.py`); the taps check of "
         "`zucas/block/taps.py`; OpenSTA `scripts/openroad/sta.tcl`, one run per corner, with "
         "`block/zucas_block.sdc` (vclk 5.0 ns, 0.5 ns input and output delays, 0.1 ns input "
         "transition, 0.05 pF output load, derates 0.95/1.05). Merged GDS, DRC and LVS are not "
         "run on the kit block (they give no figure here)."]
    for a in rows:
        s = settings[a.label]
        L.append(f"- Layout settings, {a.top}: site {s['site']} ({s['row_h']:g} um rows), tap "
                 f"`{s['tap']}` at `-distance` {s['tap_distance']:g} um, fill "
                 f"{', '.join('`%s`' % f for f in s['fillers'])}, met1 rails "
                 f"{s['rail_w']:g} um, tracks from {s['tracks']}.")
    L += [f"- Power: OpenSTA `report_power` at {POWER_CORNER} with the {POWER_CORNER} SPEF "
          f"(`scripts/openroad/power.tcl`), after `set_power_activity -input -activity "
          f"{ACTIVITY:g} -duty {DUTY:g}` on both blocks: every input port toggles "
          f"{ACTIVITY:g} times per 5.0 ns vclk period, OpenSTA propagates the activity through "
          "the cells' Liberty functions; internal power from each library's own Liberty.",
          "- Worst path: the least slack over every output (report_checks, one path per "
          "endpoint); slack, path and arrival in ns.", "",
          "| block | core box (um) | core area (um^2) | sum of cell areas (um^2) | taps placed "
          "(count, um^2) | worst setup at ss_100C_1v60 | worst setup at tt_025C_1v80 | worst "
          "hold at ff_n40C_1v95 | total power at tt (uW) | meets 5.0 ns at ss |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for a in rows:
        L.append(f"| {a.top} | ({a.core[0]:g}, {a.core[1]:g}) - ({a.core[2]:g}, {a.core[3]:g}), "
                 f"{a.rows} rows | {a.core_area:.4g} | {a.cell_area:.4g} | {a.taps[0]}, "
                 f"{a.taps[1]:.4g} | {_path(a.setup[PERIOD_CHECK])} | "
                 f"{_path(a.setup['tt_025C_1v80'])} | {_path(a.hold[HOLD_CORNER])} | "
                 f"{_us(a.power['total'])} | {'yes' if a.meets_period else 'no'} |")
    L += ["", "Ratios ours / kit: core area "
          f"{ours.core_area / kit.core_area:.2f}, sum of cell areas "
          f"{ours.cell_area / kit.cell_area:.2f}, total power at tt "
          f"{ours.power['total'] / kit.power['total']:.2f}. Power at tt in uW (internal, "
          "switching, leakage): " + "; ".join(
              f"{a.top} {_us(a.power['internal'])}, {_us(a.power['switching'])}, "
              f"{_us(a.power['leakage'])}" for a in rows) + ".", ""]
    for a, who in ((kit, "The kit-cell block"), (ours, "Our block")):
        p = a.setup[PERIOD_CHECK]
        L.append(f"{who} ({a.top}) {'meets' if a.meets_period else 'does not meet'} the 5.0 ns "
                 f"period at {PERIOD_CHECK}: worst setup slack {p['slack']:.4f} ns "
                 f"({p['start']} -> {p['end']}, arrival {p['arrival']:.4f} ns against "
                 f"{p['required']:.4f} ns required).")
    L += ["", "Checks of the specification, section 8.1, that fail at each corner (setup, "
          "hold, max slew, max capacitance, max fanout; from the same reports): " + "; ".join(
              f"{a.top}: " + ", ".join(f"{c} {'/'.join(a.failing[c]) or 'none'}"
                                       for c in sorted(a.failing)) for a in rows) + ".", "",
          "Where each figure comes from (every one made at the commit and by the command "
          "above, in the run folder named):", ""]
    for a in rows:
        L.append(f"- {a.top}: core box and area from the ROW lines of `{_rel(a.files['def'])}` "
                 "(written by `openroad -no_init -no_splash -exit scripts/openroad/pnr.tcl`; "
                 "the box equals the one `zucas/block/pnr.py` asked for); cell areas from the "
                 "LEF SIZE of each netlist cell; setup and hold from `sta -no_init -no_splash "
                 "-exit scripts/openroad/sta.tcl`: " + ", ".join(
                     f"`{_rel(a.files[f'sta {c}'])}`" for c in sorted(a.setup))
                 + f"; power from `sta -no_init -no_splash -exit scripts/openroad/power.tcl`: "
                 f"`{_rel(a.files[f'power {POWER_CORNER}'])}`.")
    return L


def settings_of(setup: flow.Setup, tracks: str) -> dict:
    """The layout settings the section names for one block."""
    return {"site": setup.site, "row_h": setup.row_h, "tap": setup.tap,
            "tap_distance": setup.tap_distance, "fillers": list(setup.fillers),
            "rail_w": setup.rail_w, "tracks": tracks}

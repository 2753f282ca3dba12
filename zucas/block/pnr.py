"""Floorplan numbers, routing tracks and the OpenROAD run of the block flow."""
import math
import re
from pathlib import Path

from zucas.block import tools
from zucas.guard import Guard

SCRIPT = tools.REPO / "scripts" / "openroad" / "pnr.tcl"
# Hang guard of the OpenROAD run (zucas/guard.py), per cell of the netlist placed (taps and
# fillers not counted). CPU time (user + system, two threads) measured at aab7be4 with
# scripts/guard_times.py: our adder (24 cells) 11.4 s in zucas.block.flow.run and 10.2 s in
# `python -m zucas.compare`, the kit's adder (15 cells) 3.5 s there.
BASE_S = 5.0
CELL_S = 1.0
GRID = 0.005


def snap(v: float, step: float) -> float:
    return round(round(v / step) * step, 3)


def tracks_tcl(tracks: dict) -> str:
    """make_tracks lines, one per layer: {layer: (x_offset, x_pitch, y_offset, y_pitch)}."""
    out = []
    for layer, (xo, xp, yo, yp) in tracks.items():
        out.append(f"make_tracks {layer} -x_offset {xo} -x_pitch {xp} "
                   f"-y_offset {yo} -y_pitch {yp}")
    return "\n".join(out) + "\n"


def floorplan(cell_area: float, site_w: float, row_h: float, tap_w: float,
              tap_distance: float, util: float = 0.45, margin_sites: int = 6,
              margin_rows: int = 1) -> dict:
    """Die and core boxes (um). The core origin is a multiple of the site width in x and of
    the row height in y, so that the die-origin tracks line up with every row."""
    side = math.sqrt(cell_area / util)
    rows = max(2, round(side / row_h))
    width = cell_area / util / (rows * row_h)
    # room for the taps the flow adds: two end caps and one every tap_distance
    n_taps = 2 + int(width // tap_distance)
    sites = math.ceil((width + n_taps * tap_w) / site_w)
    x0 = margin_sites * site_w
    y0 = margin_rows * row_h
    core = (round(x0, 3), round(y0, 3), round(x0 + sites * site_w, 3), round(y0 + rows * row_h, 3))
    die = (0.0, 0.0, round(core[2] + x0, 3), round(core[3] + y0, 3))
    return {"die": die, "core": core, "rows": rows, "sites": sites}


def pdn_straps(core, width=1.6, min_space=0.3):
    """One VPWR and one VGND met4 strap across the core, at a quarter and three quarters of
    its width (values on the 0.005 um grid; offset from the core's left edge)."""
    core_w = core[2] - core[0]
    spacing = snap(core_w / 2 - width, GRID)
    if spacing < min_space + GRID:
        raise ValueError(f"core {core_w} um too narrow for two met4 straps")
    offset = snap(core_w / 4 - width / 2, GRID)
    return {"pdn_w": width, "pdn_pitch": snap(core_w, GRID), "pdn_offset": offset,
            "pdn_spacing": spacing}


def run(setup, out: Path, rcx, threads: int = 2) -> dict:
    """Run OpenROAD; rcx = [(corner, RC rules file)], one SPEF written per pair. Returns
    paths of its results. Raises tools.ToolError on any failure."""
    out = Path(out)
    macros = setup.lef["macros"]
    used = [m for m in setup.instance_masters]
    area = sum(macros[m]["size"][0] * macros[m]["size"][1] for m in used)
    tap_w = macros[setup.tap]["size"][0]
    fp = floorplan(area, setup.site_w, setup.row_h, tap_w, setup.tap_distance)
    (out / "tracks.tcl").write_text(tracks_tcl(setup.tracks))
    cfg = {
        "tech_lef": setup.tech_lef, "lefs": [str(p) for p in setup.lefs],
        "libs": [str(p) for _, p in setup.libs], "verilog": setup.verilog, "top": setup.top,
        "out_dir": out, "site": setup.site, "die": list(fp["die"]), "core": list(fp["core"]),
        "tracks_tcl": out / "tracks.tcl", "tap": setup.tap,
        "tap_distance": setup.tap_distance, "fillers": list(setup.fillers),
        "rail_w": setup.rail_w, "rcx": [[c, str(r)] for c, r in rcx], "threads": threads,
    }
    cfg.update(pdn_straps(fp["core"]))
    (out / "pnr_config.tcl").write_text(tools.tcl_set_lines(cfg))
    for f in [f"{setup.top}.def", f"{setup.top}_routed.v", f"{setup.top}_pwr.v",
              "route_drc.rpt"] + [f"{setup.top}_{c}.spef" for c, _ in rcx]:
        (out / f).unlink(missing_ok=True)
    hang = Guard(f"OpenROAD place and route of {setup.top}", len(used), "cells", CELL_S, BASE_S)
    text = tools.run(["openroad", "-no_init", "-no_splash", "-exit", SCRIPT], out / "pnr.log",
                     cwd=out, env={"ZUCAS_PNR_CONFIG": str(out / "pnr_config.tcl")},
                     guard=hang)
    problems = []
    if "ZUCAS_PNR_DONE" not in text:
        problems.append("OpenROAD script did not reach its end")
    m = re.findall(r"^ZUCAS_PNR_ROUTE_DRVS (\d+)\s*$", text, re.M)
    if len(m) != 1:
        problems.append("router violation count not found in the log")
    elif int(m[0]) != 0:
        problems.append(f"detailed router left {m[0]} violations (route_drc.rpt)")
    errs = re.findall(r"^\[ERROR [^\]]*\].*$", text, re.M)
    problems += [f"OpenROAD: {e}" for e in errs]
    res = {"def": out / f"{setup.top}.def", "verilog": out / f"{setup.top}_routed.v",
           "verilog_pwr": out / f"{setup.top}_pwr.v",
           "spef": {c: out / f"{setup.top}_{c}.spef" for c, _ in rcx},
           "floorplan": fp, "log": out / "pnr.log"}
    for k in ("def", "verilog", "verilog_pwr"):
        if not Path(res[k]).is_file():
            problems.append(f"OpenROAD wrote no {k} ({res[k]})")
    for c, f in res["spef"].items():
        if not f.is_file() or f"ZUCAS_PNR_SPEF {c}" not in text:
            problems.append(f"OpenROAD wrote no SPEF for {c} ({f})")
    if problems:
        raise tools.ToolError("; ".join(problems))
    return res

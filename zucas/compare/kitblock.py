"""The kit-cell block of the block comparison (issue 7, part 3; issue 13, part 3): the block
`zucas_block` of zucas/block/netlist.py (the specification, section 8: the 4-bit ripple-carry
adder, the 2:1 mux stage and the and-or stage, and the group-propagate port p) built from
single-rail sky130_fd_sc_hd cells, and the inputs that let the block flow's modules place,
route and time it as they do our block.

Cells: per bit two `xor2_1` (u_hx<i>: p<i> = a[i] ^ b[i]; u_sx<i>: s[i] = p<i> ^ c<i>) and one
`maj3_1` (u_maj<i>: c<i+1> = maj(a[i], b[i], c<i>), c0 = cin, c4 = cout); three `and2_1` for
p = p0 & p1 & p2 & p3; four `mux2_1` (u_mux<i>: A0 = a[i], A1 = s[i], S = sel, X = y[i]) and
one `a21o_1` (u_ao: A1 = y[3], A2 = cout, B1 = en, X = z), the pins of our block's
dcvs_mux2_1 and dcvs_ao21_1. The kit's `inv_1` is not used: every kit cell here takes and
gives single-rail signals, the block's ports are single-rail, nothing reads a complement and
each kit cell drives its port through its own output stage, so an inverter would be a dead
cell (ours uses inv_1 for the inputs' complements and to drive the ports from the DCVS
complement outputs). The late carry goes to the input that the kit's tt Liberty shows fastest
in the xor2_1 and the maj3_1 (fastest_input()).

Layout settings are the kit's own: site, taps, fill cells and the met1 rail width are read
from the kit flow's platform ($FLOW_HOME/platforms/sky130hd: config.mk, tapcell.tcl,
make_tracks.tcl, pdn.tcl); LEF, Liberty (one per corner of zucas/block/corners.py), GDS and
SPICE from the kit ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd). Anything missing or not in
the expected form raises CompareError.
"""
import os
import re
from pathlib import Path

from zucas import kit
from zucas.block import corners, flow, lef, netlist, sdc
from zucas.char import libparse
from zucas.compare import CompareError, kitfiles, kitlib
from zucas.compare.nearest import kit_name

TOP = "kit_block"
CELLS = ("xor2_1", "maj3_1", "and2_1", "mux2_1", "a21o_1")   # short kit names of its cells
# the pins each cell is wired by (inputs, then the one output), as our block's cells
PINS = {"xor2_1": (("A", "B"), "X"), "maj3_1": (("A", "B", "C"), "X"),
        "and2_1": (("A", "B"), "X"), "mux2_1": (("A0", "A1", "S"), "X"),
        "a21o_1": (("A1", "A2", "B1"), "X")}
DELAYS = ("cell_rise", "cell_fall")


# --- which input is fastest -------------------------------------------------------------------
def fastest_input(cell: kitlib.KitCell):
    """The input whose worst delay (the greatest cell_rise or cell_fall over its arcs to the
    cell's output) is the least at the most entries of the cell's tt Liberty tables.
    Returns (pin, entries it wins, entries). Tables on different indexes, or two pins winning
    equally often, are refused."""
    if len(cell.outputs) != 1:
        raise CompareError(f"{cell.name}: expected one output, got {cell.outputs}")
    pin = cell.group.child("pin", cell.outputs[0])
    worst, index = {}, None
    for t in pin.children("timing"):
        rp = t.attr("related_pin")
        if rp not in cell.inputs:
            raise CompareError(f"{cell.name}: arc from {rp!r}, not an input")
        for kind in DELAYS:
            try:
                i1, i2, rows = libparse.table(t, kind)
            except libparse.LibertyError as e:
                raise CompareError(f"{cell.name} {rp}: {e}") from e
            if index is None:
                index = (list(i1), list(i2))
            elif index != (list(i1), list(i2)):
                raise CompareError(f"{cell.name}: {kind} of {rp} on another table index")
            w = worst.setdefault(rp, [[float("-inf")] * len(i2) for _ in i1])
            for a in range(len(i1)):
                for b in range(len(i2)):
                    w[a][b] = max(w[a][b], float(rows[a][b]))
    if set(worst) != set(cell.inputs):
        raise CompareError(f"{cell.name}: arcs from {sorted(worst)}, inputs {cell.inputs}")
    wins = {p: 0 for p in cell.inputs}
    n = len(index[0]) * len(index[1])
    for a in range(len(index[0])):
        for b in range(len(index[1])):
            best = min(worst[p][a][b] for p in cell.inputs)
            at = [p for p in cell.inputs if worst[p][a][b] == best]
            if len(at) == 1:
                wins[at[0]] += 1
    ranked = sorted(wins.items(), key=lambda kv: -kv[1])
    if len(ranked) > 1 and ranked[0][1] == ranked[1][1]:
        raise CompareError(f"{cell.name}: no single fastest input ({wins})")
    return ranked[0][0], ranked[0][1], n


# --- the netlist ------------------------------------------------------------------------------
def block_of(cells: dict, carry_xor: str, carry_maj: str) -> netlist.Block:
    """The kit block. cells: short kit name -> kitlib.KitCell (every one of CELLS);
    carry_xor / carry_maj: the input of xor2_1 / maj3_1 that takes the late carry."""
    for s in CELLS:
        if s not in cells:
            raise CompareError(f"kit cell {s} not given")
        ins, out = PINS[s]
        if sorted(cells[s].inputs) != sorted(ins) or tuple(cells[s].outputs) != (out,):
            raise CompareError(f"kit cell {s}: pins {cells[s].inputs} -> {cells[s].outputs}, "
                               f"the block wires {ins} -> {out}")
    xi, mi = cells["xor2_1"].inputs, cells["maj3_1"].inputs
    if carry_xor not in xi or carry_maj not in mi:
        raise CompareError(f"carry pins {carry_xor}/{carry_maj} not inputs of {xi}/{mi}")
    bits = netlist.BITS
    x_other = [p for p in xi if p != carry_xor]
    m_other = [p for p in mi if p != carry_maj]
    insts = []
    carry = "cin"
    for i in range(bits):
        a, b = f"a[{i}]", f"b[{i}]"
        insts.append((f"u_hx{i}", "xor2_1", (("A", a), ("B", b), ("X", f"p{i}"))))
        sx = {x_other[0]: f"p{i}", carry_xor: carry}
        insts.append((f"u_sx{i}", "xor2_1", tuple((p, sx[p]) for p in xi) + (("X", f"s[{i}]"),)))
        nxt = "cout" if i == bits - 1 else f"c{i + 1}"
        mj = {m_other[0]: a, m_other[1]: b, carry_maj: carry}
        insts.append((f"u_maj{i}", "maj3_1", tuple((p, mj[p]) for p in mi) + (("X", nxt),)))
        carry = nxt
    top = bits - 1
    for i in range(bits):
        insts.append((f"u_mux{i}", "mux2_1", (("A0", f"a[{i}]"), ("A1", f"s[{i}]"), ("S", "sel"),
                                              ("X", f"y[{i}]"))))
    insts.append(("u_ao", "a21o_1", (("A1", f"y[{top}]"), ("A2", "cout"), ("B1", "en"),
                                     ("X", "z"))))
    insts.append(("u_and01", "and2_1", (("A", "p0"), ("B", "p1"), ("X", "p01"))))
    insts.append(("u_and23", "and2_1", (("A", "p2"), ("B", "p3"), ("X", "p23"))))
    insts.append(("u_andp", "and2_1", (("A", "p01"), ("B", "p23"), ("X", "p"))))
    return netlist.Block(TOP, netlist.INPUTS, netlist.OUTPUTS, tuple(insts),
                         netlist.block_reference, cells=dict(cells),
                         title="4-bit ripple-carry adder, 2:1 mux stage and and-or stage of "
                               "sky130_fd_sc_hd cells",
                         function=netlist.FUNCTION)


def kit_cells() -> dict:
    """short -> kitlib.KitCell of the block's cells, from the kit's tt Liberty."""
    return {s: kitlib.read_cell(kit_name(s)) for s in CELLS}


def kit_block():
    """(the kit block, {'xor2_1': (pin, wins, entries), 'maj3_1': ...}): the netlist with the
    late carry on each cell's fastest input."""
    cells = kit_cells()
    fast = {s: fastest_input(cells[s]) for s in ("xor2_1", "maj3_1")}
    return block_of(cells, fast["xor2_1"][0], fast["maj3_1"][0]), fast


# --- the kit flow's platform settings ---------------------------------------------------------
def platform_dir() -> Path:
    root = os.environ.get("FLOW_HOME")
    if not root:
        raise CompareError("FLOW_HOME is not set (the kit flow's platforms/sky130hd)")
    d = Path(root) / "platforms" / "sky130hd"
    if not d.is_dir():
        raise CompareError(f"no kit platform folder {d}")
    return d


def _read(p: Path) -> str:
    if not p.is_file():
        raise CompareError(f"missing kit platform file {p}")
    return p.read_text()


def parse_tracks(text: str, where="make_tracks.tcl") -> dict:
    """layer -> (x offset, x pitch, y offset, y pitch) from `make_tracks` lines; any other
    line that is not blank or a comment is refused."""
    out = {}
    num = r"(\d+(?:\.\d+)?)"
    for line in text.splitlines():
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        m = re.fullmatch(rf"make_tracks (\w+) -x_offset {num} -x_pitch {num} "
                         rf"-y_offset {num} -y_pitch {num}", s)
        if not m:
            raise CompareError(f"{where}: line not understood: {s!r}")
        if m.group(1) in out:
            raise CompareError(f"{where}: layer {m.group(1)} twice")
        out[m.group(1)] = tuple(float(m.group(k)) for k in range(2, 6))
    if not out:
        raise CompareError(f"{where}: no make_tracks line")
    return out


def parse_tap_distance(text: str, where="tapcell.tcl") -> float:
    """The `tapcell -distance` of the kit flow's tapcell script (exactly one)."""
    if len(re.findall(r"^\s*tapcell\b", text, re.M)) != 1:
        raise CompareError(f"{where}: expected one tapcell command")
    d = re.findall(r"-distance\s+(\d+(?:\.\d+)?)\b", text)
    if len(d) != 1:
        raise CompareError(f"{where}: expected one -distance, found {d}")
    return float(d[0])


def parse_make_var(text: str, name: str, where="config.mk") -> str:
    """The value of `export NAME = ...` (or ?=, +=: refused) in the platform's config.mk."""
    found = re.findall(rf"^export\s+{re.escape(name)}\s*(\??\+?=)\s*(.*?)\s*$", text, re.M)
    if len(found) != 1 or found[0][0] == "+=" or not found[0][1]:
        raise CompareError(f"{where}: expected one plain assignment of {name}, found {found}")
    return found[0][1]


def parse_rail_width(text: str, where="pdn.tcl") -> float:
    """Width of the met1 follow-pin stripes of the kit flow's PDN script."""
    w = [float(m.group(1)) for m in re.finditer(
        r"^add_pdn_stripe\b[^\n]*-layer \{?met1\}? [^\n]*-width \{?(\d+(?:\.\d+)?)\}?[^\n]*"
        r"-followpins", text, re.M)]
    if len(w) != 1:
        raise CompareError(f"{where}: expected one met1 follow-pin stripe, found {w}")
    return w[0]


def platform(d: Path = None) -> dict:
    """The kit flow's settings used here: site, tap cell and -distance, fill cells, tracks,
    met1 rail width, and the files they came from."""
    d = platform_dir() if d is None else Path(d)
    cfg = _read(d / "config.mk")
    return {"site": parse_make_var(cfg, "PLACE_SITE"),
            "tap": parse_make_var(cfg, "TAP_CELL_NAME"),
            "fillers": parse_make_var(cfg, "FILL_CELLS").split(),
            "tap_distance": parse_tap_distance(_read(d / "tapcell.tcl")),
            "tracks": parse_tracks(_read(d / "make_tracks.tcl")),
            "rail_w": parse_rail_width(_read(d / "pdn.tcl")),
            "files": [str(d / f) for f in ("config.mk", "tapcell.tcl", "make_tracks.tcl",
                                           "pdn.tcl")]}


# --- the flow inputs --------------------------------------------------------------------------
def kit_ref() -> Path:
    return kit.pdk_root(CompareError) / kit.KIT / "libs.ref" / "sky130_fd_sc_hd"


def liberty_files() -> list:
    """[(corner, the kit's Liberty of that corner)] for every corner of zucas/block/corners.py."""
    return [(c, kitfiles.liberty(f"sky130_fd_sc_hd__{c}.lib")) for c, _ in corners.CORNER_RC]


def setup(out: Path, sdc_file=None, plat=None) -> flow.Setup:
    """The block flow's inputs for the kit block (zucas.block.flow.Setup)."""
    out = Path(out).resolve()
    plat = platform() if plat is None else plat
    tech_lef = kit_ref() / "techlef" / "sky130_fd_sc_hd__nom.tlef"
    if not tech_lef.is_file():
        raise CompareError(f"missing kit tech LEF {tech_lef}")
    cell_lef = kitfiles.lef()
    try:
        parsed = lef.read([tech_lef, cell_lef])
    except lef.LefError as e:
        raise CompareError(f"kit LEF: {e}") from e
    site = parsed["sites"].get(plat["site"])
    if site is None or site[2] != "CORE":
        raise CompareError(f"SITE {plat['site']} not a CORE site in the kit's LEF: {site}")
    block, _ = kit_block()
    masters = [block.cells[s].name for _, s, _ in block.instances]
    macros = parsed["macros"]
    for m in sorted(set(masters)):
        if m not in macros or macros[m]["site"] != plat["site"]:
            raise CompareError(f"kit MACRO {m} missing or not on SITE {plat['site']}")
    if macros.get(plat["tap"], {}).get("class") != "CORE WELLTAP":
        raise CompareError(f"kit tap {plat['tap']} is not a CORE WELLTAP macro")
    for f in plat["fillers"]:
        if macros.get(f, {}).get("class") != "CORE SPACER":
            raise CompareError(f"kit fill cell {f} is not a CORE SPACER macro")
    try:
        sdc_path = Path(sdc_file or sdc.SDC_FILE)
        sdc.read_sdc(sdc_path)
    except sdc.SdcError as e:
        raise CompareError(f"SDC: {e}") from e
    return flow.Setup(
        top=block.name, block=block, verilog=out / f"{block.name}.v", tech_lef=tech_lef,
        lefs=[cell_lef], lef=parsed, libs=liberty_files(), missing_corners=[],
        cell_gds=[kitfiles.gds()], schematics=[kitfiles.spice()], site=plat["site"],
        site_w=site[0], row_h=site[1], tracks=plat["tracks"], tap=plat["tap"],
        tap_distance=plat["tap_distance"], fillers=list(plat["fillers"]), rail_w=plat["rail_w"],
        sdc=sdc_path, instance_masters=masters)

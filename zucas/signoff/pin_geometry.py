"""LEF pin geometry gate: every LEF pin shape lies on conducting shapes of its own net in the
layout and touches no other net's.

    python -m zucas.signoff.pin_geometry --mag DIR --gds DIR --lef DIR [--run DIR] CELL...

CELL is a short name from zucas/cells.py (or a cell name with files in the three folders).
Per cell:
1. Magic loads <mag>/<name>.mag, extracts it (`extract all`) and writes a GDS of it, in a run
   folder. A pin's net is the node Magic's extraction names as the port (the node of that
   name, or one named equal to it by an `equiv` line); the LVS gate checks that this node
   connects as the schematic says. The pin rectangle plays no part in finding it.
2. <gds>/<name>.gds is read with klayout.db and must equal, layer by layer, the GDS Magic
   wrote from the .mag (else the views are not of this layout). Its nets are built by
   LayoutToNetlist: nwell-ntap, substrate-ptap, source/drain diff (diff minus poly), tap and
   poly through licon to li1, li1 through mcon to met1, met1 through via to met2; the
   substrate (cell box minus nwell) is one global net. A GDS layer outside LAYERS/MARKERS
   fails the cell (the gate would not know whether it conducts).
3. The port's node is found in the layout through a second extraction of the same layout
   without labels (in the same Magic run). With labels, Magic gives a named node the label's
   corner as its point, which can lie on another net (a moved label does); without labels
   each node's point is a corner of one of its own tiles. The two extractions list the same
   nodes in the same order; the pairing is accepted only if each pair has equal geometry
   fields and every device terminal agrees. The unlabelled point, probed on its layer in the
   GDS, gives the node's net; no two nodes may fall on one net.
4. Each LEF PIN PORT RECT on layer L (li1, met1, met2, nwell; pwell = the substrate) must be
   covered entirely by layer-L shapes of its pin's net, and must not touch (edge or corner)
   or overlap a layer-L shape of any other net.
The LEF must parse completely (an unknown statement fails), hold ORIGIN 0 0 and the .mag's
FIXED_BBOX size, and hold exactly the ports Magic extracted (and, for a registry cell, those
of zucas/cells.py). Anything missing, unreadable or unresolved fails the cell.
"""
import argparse
import concurrent.futures
import re
import shutil
import sys
import tempfile
import threading
from dataclasses import dataclass, field
from pathlib import Path

from zucas.cells import BY_SHORT
from zucas.signoff.views import MAX_PROCS, ROOT, SignoffError, magic_guard, mag_rects, run_magic
from zucas.signoff import kit_xor

# GDS layers the net model uses: name -> (layer, datatype) (sky130A drawing layers).
LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
          "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20),
          "via": (68, 44), "met2": (69, 20)}
# GDS layers that conduct nothing the pins need: implants, npc, vt and area markers, the cell
# boundary, and pin/label shapes (datatypes 5, 16, 59; pwell pin 122/16).
MARKERS = {(93, 44), (94, 20), (95, 20), (78, 44), (125, 44), (81, 4), (235, 4), (122, 16)}
MARKER_DATATYPES = {5, 16, 59}
# LEF pin layer -> net-model region (pwell: the substrate, cell box minus nwell).
LEF_LAYERS = {"li1": "li1", "met1": "met1", "met2": "met2", "nwell": "nwell", "pwell": "sub"}
# Magic node types (all names of each type in the kit's tech file) -> net-model region on
# which a node's point lies. Contacts of the li1 plane are probed on li1, which covers them.
EXT_TYPES = {
    "met1": "metal1 m1 met1 rmetal1 rm1 rmet1 via1 m2contact m2cut m2c via v v1",
    "met2": "metal2 m2 met2 rmetal2 rm2 rmet2",
    "li1": "locali li1 li rlocali rli1 rli viali vial mcon m1c v0 ndiffc ndcontact ndc pdiffc "
           "pdcontact pdc psubdiffcont psubstratepcontact psc ptapc nsubdiffcont "
           "nsubstratencontact nsc ntapc polycont pc pcontact polycut polyc",
    "sd": "ndiff ndiffusion ndif pdiff pdiffusion pdif",
    "tap": "psubdiff psubstratepdiff ppdiff ppd psd ptap nsubdiff nsubstratendiff nndiff nnd "
           "nsd ntap",
    "poly": "poly p polysilicon",
    "nwell": "nwell nw",
    "sub": "pwell pw",
}
TYPE_REGION = {t: r for r, names in EXT_TYPES.items() for t in names.split()}
# The .ext `scale` line's length factor for Magic's 5 nm internal unit (kit tech, scalegrid
# 1 2, as Magic 8.3 writes it); any other value fails.
EXT_LSCALE_5NM = 500000
MAG_UNIT_UM = 0.005
# Magic runs MAX_PROCS at a time; the klayout.db work of the cells runs one at a time.
_KLAYOUT = threading.Lock()

MAGIC_TCL = r"""# pin_geometry.py: two extractions and the GDS of one cell (inputs by environment).
proc fail {code msg} { puts "ZUCAS ERROR $msg"; exit $code }
foreach v {ZUCAS_CELL ZUCAS_MAG ZUCAS_RUN} {
    if {![info exists env($v)]} { fail 2 "environment variable $v not set" }
}
set cell $env(ZUCAS_CELL)
set mag $env(ZUCAS_MAG)
set run $env(ZUCAS_RUN)
if {![file isfile $mag]} { fail 2 "no such .mag file: $mag" }
drc off
cd $run
load [file rootname $mag]
if {[cellname list self] ne $cell} { fail 3 "after load the top cell is '[cellname list self]', not '$cell'" }
select top cell
extract no capacitance
extract no coupling
extract no resistance
extract no adjust
file mkdir $run/lab $run/nolab
extract path $run/lab
extract all
gds write $run/$cell.gds
# the same layout without labels: Magic names and places each node by its geometry
box -1000000i -1000000i 1000000i 1000000i
erase labels
select top cell
extract path $run/nolab
extract all
puts "ZUCAS DONE $cell"
quit -noprompt
"""

def _db():
    try:
        import klayout.db as db
    except ImportError as e:
        raise SignoffError("the klayout Python module is not importable") from e
    return db


# ------------------------------------------------------------------------------ LEF
@dataclass
class LefPin:
    name: str
    rects: list = field(default_factory=list)     # (layer, (x0, y0, x1, y1) in um)


@dataclass
class LefMacro:
    name: str
    origin: tuple = None
    size: tuple = None
    pins: dict = field(default_factory=dict)      # name -> LefPin


_NUM = r"-?\d+(?:\.\d+)?"
_TOP = re.compile(r"^(VERSION \S+|NOWIREEXTENSIONATPIN (ON|OFF)|DIVIDERCHAR \"\S\"|"
                  r"BUSBITCHARS \"\S\S\"|NAMESCASESENSITIVE (ON|OFF)) ;$")
_MACRO = re.compile(r"^(CLASS [A-Z ]+|FOREIGN \S+( " + _NUM + " " + _NUM + ")?|SYMMETRY [XYR90 ]+|"
                    r"SITE \S+|PROPERTY .+) ;$")
_PIN = re.compile(r"^(DIRECTION (INPUT|OUTPUT|INOUT|FEEDTHRU)( TRISTATE)?|"
                  r"USE (SIGNAL|POWER|GROUND|CLOCK|ANALOG|SCAN|RESET|TIEOFF)|"
                  r"SHAPE (ABUTMENT|RING|FEEDTHRU)|"
                  r"ANTENNA[A-Z]+ " + _NUM + "( LAYER \\S+)?|PROPERTY .+) ;$")


def parse_lef(text: str, path="LEF") -> LefMacro:
    """The one MACRO of a LEF as Magic writes it. Every line must be understood; PORT
    geometry must be LAYER and RECT statements (a POLYGON, VIA or anything else fails)."""
    macro, pin, ctx, layer = None, None, "top", None
    ended = False
    for k, raw in enumerate(text.splitlines(), 1):
        line = " ".join(raw.split())
        if not line or line.startswith("#"):
            continue
        where = f"{path}:{k}: {raw.strip()!r}"
        if ended:
            raise SignoffError(f"{where}: text after END LIBRARY")
        if ctx == "top":
            if _TOP.match(line) or re.match(r"^UNITS$", line):
                if line == "UNITS":
                    ctx = "units"
                continue
            m = re.match(r"^MACRO (\S+)$", line)
            if m:
                if macro is not None:
                    raise SignoffError(f"{where}: a second MACRO")
                macro, ctx = LefMacro(m.group(1)), "macro"
                continue
            if line == "END LIBRARY":
                ended = True
                continue
        elif ctx == "units":
            if line == "END UNITS":
                ctx = "top"
                continue
            if re.match(r"^DATABASE MICRONS \d+ ;$", line):
                continue
        elif ctx == "macro":
            m = re.match(r"^ORIGIN (" + _NUM + ") (" + _NUM + ") ;$", line)
            if m:
                macro.origin = (float(m.group(1)), float(m.group(2)))
                continue
            m = re.match(r"^SIZE (" + _NUM + ") BY (" + _NUM + ") ;$", line)
            if m:
                macro.size = (float(m.group(1)), float(m.group(2)))
                continue
            if _MACRO.match(line):
                continue
            m = re.match(r"^PIN (\S+)$", line)
            if m:
                if m.group(1) in macro.pins:
                    raise SignoffError(f"{where}: PIN {m.group(1)} twice")
                pin = macro.pins[m.group(1)] = LefPin(m.group(1))
                ctx = "pin"
                continue
            if line == "OBS":
                ctx = "obs"
                continue
            if line == f"END {macro.name}":
                ctx = "top"
                continue
        elif ctx == "pin":
            if _PIN.match(line):
                continue
            if line == "PORT":
                ctx, layer = "port", None
                continue
            if line == f"END {pin.name}":
                ctx = "macro"
                continue
        elif ctx == "port":
            m = re.match(r"^LAYER (\S+) ;$", line)
            if m:
                layer = m.group(1)
                continue
            m = re.match(r"^RECT (" + _NUM + ") (" + _NUM + ") (" + _NUM + ") (" + _NUM + ") ;$", line)
            if m:
                if layer is None:
                    raise SignoffError(f"{where}: RECT before any LAYER")
                x0, y0, x1, y1 = map(float, m.groups())
                pin.rects.append((layer, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))
                continue
            if line == "END":
                ctx = "pin"
                continue
        elif ctx == "obs":
            if re.match(r"^(LAYER \S+|RECT( " + _NUM + "){4}|POLYGON( " + _NUM + ")+) ;$", line):
                continue
            if line == "END":
                ctx = "macro"
                continue
        raise SignoffError(f"{where}: not understood (in {ctx})")
    if macro is None:
        raise SignoffError(f"{path}: no MACRO")
    if ctx != "top" or not ended:
        raise SignoffError(f"{path}: ends inside {ctx} or without END LIBRARY (truncated?)")
    return macro


# ------------------------------------------------------------------------------ .mag, .ext
def mag_bbox(path: Path):
    """FIXED_BBOX of a .mag in 5 nm units; the file must carry `magscale 1 2`."""
    if not path.is_file():
        raise SignoffError(f"missing {path}")
    txt = path.read_text()
    if not re.search(r"(?m)^magscale 1 2$", txt):
        raise SignoffError(f"{path}: no 'magscale 1 2' line; units unknown")
    m = re.search(r"(?m)^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)\s*$", txt)
    if not m:
        raise SignoffError(f"{path}: no FIXED_BBOX property")
    x0, y0, x1, y1 = map(int, m.groups())
    if x1 <= x0 or y1 <= y0:
        raise SignoffError(f"{path}: empty FIXED_BBOX")
    return x0, y0, x1, y1


@dataclass
class ExtNode:
    name: str
    x: int              # the node's point, Magic internal units (5 nm)
    y: int
    type: str           # Magic layer type at that point
    kind: str           # "node" or "substrate"
    geom: tuple         # the line's other fields (resistance, area and perimeter per class)


@dataclass
class Ext:
    nodes: list         # ExtNode, in file order
    equivs: list        # (name, name)
    devices: list       # (fields outside quotes, [terminal node names])
    ports: list         # names of the `port` lines

    def by_name(self) -> dict:
        return {n.name: n for n in self.nodes}


# .ext keywords that carry nothing this gate needs; any other keyword fails the parse.
EXT_SKIP = {"timestamp", "version", "tech", "style", "resistclasses", "parameters", "cap",
            "subcap", "attr", "killnode", "distance", "resist"}


def parse_ext(text: str, path="ext") -> Ext:
    """A flat cell's .ext. A hierarchical .ext (use, merge), a scale other than 5 nm, or an
    unknown keyword fails."""
    ext, scale, names = Ext([], [], [], []), None, set()
    for k, raw in enumerate(text.splitlines(), 1):
        if not raw.strip():
            continue
        kw = raw.split()[0]
        where = f"{path}:{k}: {raw.strip()[:80]!r}"
        if kw == "scale":
            f = raw.split()
            if len(f) != 4:
                raise SignoffError(f"{where}: bad scale line")
            scale = float(f[3])
        elif kw in ("node", "substrate"):
            m = re.match(r'^(node|substrate) "([^"]+)" (\S+) (\S+) (-?\d+) (-?\d+) (\S+)((?: \S+)*)\s*$', raw)
            if not m:
                raise SignoffError(f"{where}: node line not understood")
            n = ExtNode(m.group(2), int(m.group(5)), int(m.group(6)), m.group(7), kw,
                        (m.group(3),) + tuple(m.group(8).split()))
            if n.name in names:
                raise SignoffError(f"{where}: node {n.name} twice")
            names.add(n.name)
            ext.nodes.append(n)
        elif kw == "equiv":
            m = re.match(r'^equiv "([^"]+)" "([^"]+)"\s*$', raw)
            if not m:
                raise SignoffError(f"{where}: equiv line not understood")
            ext.equivs.append(m.groups())
        elif kw == "port":
            m = re.match(r'^port "([^"]+)" ', raw)
            if not m:
                raise SignoffError(f"{where}: port line not understood")
            ext.ports.append(m.group(1))
        elif kw in ("device", "fet"):
            ext.devices.append((tuple(re.sub(r'"[^"]*"', '"', raw).split()),
                                re.findall(r'"([^"]*)"', raw)))
        elif kw in ("use", "merge"):
            raise SignoffError(f"{where}: hierarchical extraction is not handled")
        elif kw not in EXT_SKIP:
            raise SignoffError(f"{where}: unknown .ext keyword {kw!r}")
    if scale is None:
        raise SignoffError(f"{path}: no scale line")
    if scale != EXT_LSCALE_5NM:
        raise SignoffError(f"{path}: length scale {scale:g}, not {EXT_LSCALE_5NM} (5 nm units)")
    if not ext.nodes:
        raise SignoffError(f"{path}: no nodes")
    return ext


def pair_nodes(lab: Ext, nolab: Ext) -> dict:
    """Labelled node name -> the same node of the unlabelled extraction. Magic lists the nodes
    of one layout in one order whatever the labels; the pairing by order is accepted only if
    each pair has equal geometry fields and every device terminal agrees with it."""
    if nolab.ports or nolab.equivs:
        raise SignoffError("the unlabelled extraction still has labels")
    if len(lab.nodes) != len(nolab.nodes):
        raise SignoffError(f"labelled and unlabelled extractions have {len(lab.nodes)} and "
                           f"{len(nolab.nodes)} nodes")
    pair = {}
    for a, b in zip(lab.nodes, nolab.nodes):
        if a.kind != b.kind or a.geom != b.geom:
            raise SignoffError(f"node {a.name} and unlabelled node {b.name} differ in kind or "
                               "geometry: the two extractions do not pair")
        pair[a.name] = b
    if len(lab.devices) != len(nolab.devices):
        raise SignoffError("labelled and unlabelled extractions differ in their devices")
    for (ka, ta), (kb, tb) in zip(lab.devices, nolab.devices):
        if ka != kb or len(ta) != len(tb):
            raise SignoffError(f"device {' '.join(ka[:7])} differs between the two extractions")
        for x, y in zip(ta, tb):
            # a terminal's name may be an equiv name of its node
            if _resolve(x, lab).name not in pair or pair[_resolve(x, lab).name].name != y:
                raise SignoffError(f"device {' '.join(ka[:7])}: terminal {x} is {y} without "
                                   "labels, not the node paired by order")
    return pair


def _resolve(name: str, ext: Ext) -> ExtNode:
    """The node Magic named `name`: itself, or a node named equal to it through equiv lines."""
    nodes = ext.by_name()
    if name in nodes:
        return nodes[name]
    group, grew = {name}, True
    while grew:
        grew = False
        for a, b in ext.equivs:
            if (a in group) != (b in group):
                group |= {a, b}
                grew = True
    hits = [nodes[n] for n in sorted(group) if n in nodes]
    if len(hits) != 1:
        raise SignoffError(f"Magic's extraction names no single node {name} "
                           f"({'none' if not hits else ', '.join(h.name for h in hits)})")
    return hits[0]


def run_magic_extract(name: str, mag: Path, run: Path):
    """Magic in the empty folder `run`: the labelled and unlabelled extractions and the GDS of
    one .mag. Returns (labelled .ext text, unlabelled .ext text, GDS path)."""
    mag, run = Path(mag).resolve(), Path(run).resolve()
    if not mag.is_file():
        raise SignoffError(f"missing {mag}")
    run.mkdir(parents=True, exist_ok=True)
    script = run / "pin_extract.tcl"
    script.write_text(MAGIC_TCL)
    r = run_magic(script, {"ZUCAS_CELL": name, "ZUCAS_MAG": str(mag), "ZUCAS_RUN": str(run)}, run,
                  magic_guard(f"Magic pin extraction of {name}", mag_rects(mag)))
    log = r.stdout + r.stderr
    (run / "magic.log").write_text(log)
    errs = [l for l in log.splitlines() if l.startswith("ZUCAS ERROR")]
    if errs or r.returncode != 0 or f"ZUCAS DONE {name}" not in log:
        raise SignoffError(f"{name}: magic failed: {'; '.join(errs) or f'exit code {r.returncode}'}"
                           f" (log {run / 'magic.log'})")
    lab, nolab, gds = run / "lab" / f"{name}.ext", run / "nolab" / f"{name}.ext", run / f"{name}.gds"
    for p in (lab, nolab, gds):
        if not p.is_file() or p.stat().st_size == 0:
            raise SignoffError(f"{name}: magic wrote no {p}")
    return lab.read_text(), nolab.read_text(), gds


# ------------------------------------------------------------------------------ GDS nets
def read_gds(path: Path, name: str):
    ly = kit_xor.read_layout(path)
    tops = [c.name for c in ly.top_cells()]
    if tops != [name]:
        raise SignoffError(f"{path}: top cell(s) {tops}, not [{name!r}]")
    return ly


def _layer_regions(ly) -> dict:
    """(layer, datatype) -> merged flat Region of the top cell (texts left out)."""
    db = _db()
    top = ly.top_cell()
    out = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        reg = db.Region(top.begin_shapes_rec(li)).merged()
        if not reg.is_empty():
            out[(info.layer, info.datatype)] = reg
    return out


def same_gds(given, fresh, path) -> None:
    """The given GDS must equal Magic's GDS of the .mag on every layer (XOR empty)."""
    db = _db()
    a, b = _layer_regions(given), _layer_regions(fresh)
    if given.dbu != fresh.dbu:
        raise SignoffError(f"{path}: database unit {given.dbu} differs from Magic's {fresh.dbu}")
    diff = [f"{l}/{d}" for l, d in sorted(set(a) | set(b))
            if not (a.get((l, d), db.Region()) ^ b.get((l, d), db.Region())).is_empty()]
    if diff:
        raise SignoffError(f"{path} differs from the GDS Magic writes from the .mag on layers "
                           f"{' '.join(diff)} (stale or foreign views?)")


class NetModel:
    """Nets of a flat cell GDS (klayout LayoutToNetlist), see the module docstring."""

    def __init__(self, ly, bbox_dbu):
        db = _db()
        self.db, self.ly = db, ly
        top = ly.top_cell()
        for (l, d) in _layer_regions(ly):
            if (l, d) not in LAYERS.values() and (l, d) not in MARKERS and d not in MARKER_DATATYPES:
                raise SignoffError(f"GDS layer {l}/{d} is not known to the pin gate "
                                   "(it cannot tell whether it conducts)")
        box_layer = ly.layer(db.LayerInfo("zucas_cell_box"))
        top.shapes(box_layer).insert(db.Box(*bbox_dbu))
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
        r = {n: l2n.make_layer(ly.layer(*ld), n) for n, ld in LAYERS.items()}
        box = l2n.make_layer(box_layer, "cell_box")
        derived = {"sd": r["diff"] - r["poly"], "ntap": r["tap"] & r["nwell"],
                   "ptap": r["tap"] - r["nwell"], "sub": box - r["nwell"]}
        for n, reg in derived.items():
            l2n.register(reg, n)
        r.update(derived)
        for n in ("nwell", "sd", "ntap", "ptap", "sub", "poly", "licon", "li1", "mcon", "met1",
                  "via", "met2"):
            l2n.connect(r[n])
        for a, b in (("nwell", "ntap"), ("sub", "ptap"), ("sd", "licon"), ("ntap", "licon"),
                     ("ptap", "licon"), ("poly", "licon"), ("licon", "li1"), ("li1", "mcon"),
                     ("mcon", "met1"), ("met1", "via"), ("via", "met2")):
            l2n.connect(r[a], r[b])
        l2n.connect_global(r["sub"], "SUBSTRATE")
        l2n.extract_netlist()
        self.l2n, self.regions = l2n, r
        self.circuit = l2n.netlist().circuit_by_name(top.name)
        if self.circuit is None:
            raise SignoffError(f"no extracted circuit for {top.name}")
        self.nets = list(self.circuit.each_net())
        self._shapes = {}
        self.scale = MAG_UNIT_UM / ly.dbu          # dbu per Magic unit
        if abs(self.scale - round(self.scale)) > 1e-9:
            raise SignoffError(f"GDS database unit {ly.dbu} um does not divide 5 nm")
        self.scale = round(self.scale)

    def shapes(self, net, region: str):
        key = (net.cluster_id, region)
        if key not in self._shapes:
            self._shapes[key] = self.l2n.shapes_of_net(net, self.regions[region], True).merged()
        return self._shapes[key]

    def net_at(self, node: ExtNode):
        """The net of a node of the unlabelled extraction: its point (the lower-left corner of
        one of its tiles) probed just inside; a substrate without a point is the substrate."""
        region = TYPE_REGION.get(node.type)
        if node.kind == "substrate" and node.type == "space":
            region = "sub"
        if region is None:
            raise SignoffError(f"node {node.name}: Magic type {node.type!r} is not handled")
        if region == "sub":
            hits = [n for n in self.nets if not self.shapes(n, "sub").is_empty()]
            if len(hits) != 1:
                raise SignoffError(f"node {node.name}: the cell has no substrate region")
            return hits[0]
        names = ("ntap", "ptap") if region == "tap" else (region,)
        p = self.db.Point(node.x * self.scale + 1, node.y * self.scale + 1)
        for rn in names:
            net = self.l2n.probe_net(self.regions[rn], p)
            if net is not None:
                return net
        raise SignoffError(f"node {node.name}: no {region} shape in the GDS at Magic's point "
                           f"({node.x * MAG_UNIT_UM:.3f}, {node.y * MAG_UNIT_UM:.3f}) um")

    def name_of(self, net, names: dict) -> str:
        return names.get(net.cluster_id) or net.expanded_name()


# ------------------------------------------------------------------------------ the check
@dataclass
class PinResult:
    pin: str
    layer: str
    rect: tuple                  # um
    net: str = "?"               # the pin's net (Magic's node name)
    failures: list = field(default_factory=list)

    @property
    def ok(self):
        return not self.failures

    def line(self) -> str:
        r = "(%.3f,%.3f;%.3f,%.3f)" % self.rect
        return (f"  {'PASS' if self.ok else 'FAIL'} {self.pin} {self.layer} {r} net {self.net}"
                + ("" if self.ok else ": " + "; ".join(self.failures)))


@dataclass
class CellResult:
    cell: str
    pins: list = field(default_factory=list)      # PinResult
    failures: list = field(default_factory=list)  # cell-level (could not check)

    @property
    def ok(self):
        return not self.failures and bool(self.pins) and all(p.ok for p in self.pins)

    def summary(self) -> str:
        s = [f"{self.cell}: {'pass' if self.ok else 'FAIL'} ({sum(p.ok for p in self.pins)}/"
             f"{len(self.pins)} pin shapes on their own net)"]
        s += [p.line() for p in self.pins]
        s += [f"  cell: {f}" for f in self.failures]
        if not self.pins and not self.failures:
            s.append("  cell: no pin shape checked")
        return "\n".join(s)


@dataclass
class Layout:
    """What a LEF is checked against: a cell's nets (from its GDS) and Magic's port nodes."""
    name: str
    model: NetModel
    bbox: tuple                  # FIXED_BBOX, 5 nm units
    ports: list                  # the .mag's port names (Magic's `port` lines)
    port_nets: dict              # port name -> net (or the SignoffError text)
    net_names: dict              # cluster id -> node name for the report
    registry_ports: tuple = None


def load_layout(name: str, mag: Path, gds: Path, run: Path, registry_ports=None) -> Layout:
    """Magic's two extractions of the .mag, the given GDS checked equal to Magic's, its nets,
    and the net of each port."""
    bbox, run = mag_bbox(Path(mag)), Path(run).resolve()
    lab_text, nolab_text, fresh_gds = run_magic_extract(name, mag, run)
    lab = parse_ext(lab_text, run / "lab" / f"{name}.ext")
    nolab = parse_ext(nolab_text, run / "nolab" / f"{name}.ext")
    pair = pair_nodes(lab, nolab)
    with _KLAYOUT:
        return _layout_nets(name, bbox, lab, pair, gds, fresh_gds, registry_ports)


def _layout_nets(name, bbox, lab, pair, gds, fresh_gds, registry_ports) -> Layout:
    ly = read_gds(gds, name)
    same_gds(ly, read_gds(fresh_gds, name), gds)
    s = round(MAG_UNIT_UM / ly.dbu)
    model = NetModel(ly, tuple(v * s for v in bbox))
    if not lab.ports:
        raise SignoffError(f"{name}: Magic's extraction lists no port")
    # Each node, at its unlabelled point, must be one net of the GDS model, and no two nodes
    # the same net: a model that merged two of Magic's nodes could pass a pin on the other one.
    nets, net_names = {}, {}
    for a in lab.nodes:
        net = model.net_at(pair[a.name])
        if net.cluster_id in net_names:
            raise SignoffError(f"{name}: the GDS net model joins Magic's nodes "
                               f"{net_names[net.cluster_id]} and {a.name}")
        net_names[net.cluster_id] = a.name
        nets[a.name] = net
    port_nets = {}
    for p in lab.ports:
        try:
            port_nets[p] = nets[_resolve(p, lab).name]
        except SignoffError as e:
            port_nets[p] = str(e)
    return Layout(name, model, bbox, list(lab.ports), port_nets, net_names, registry_ports)


def _um_to_dbu(v: float, dbu: float, what: str) -> int:
    q = v / dbu
    if abs(q - round(q)) > 1e-6:
        raise SignoffError(f"{what}: {v} um is off the GDS database grid ({dbu} um)")
    return round(q)


def check_lef(lay: Layout, lef_path: Path) -> CellResult:
    """Every pin shape of the LEF against the layout."""
    res = CellResult(lay.name)
    lef_path = Path(lef_path)
    try:
        if not lef_path.is_file():
            raise SignoffError(f"missing LEF {lef_path}")
        macro = parse_lef(lef_path.read_text(), lef_path)
        if macro.name != lay.name:
            raise SignoffError(f"{lef_path}: MACRO {macro.name}, not {lay.name}")
        if macro.origin != (0.0, 0.0):
            raise SignoffError(f"{lef_path}: ORIGIN {macro.origin}, not 0 0 "
                               "(pin coordinates would not be layout coordinates)")
        x0, y0, x1, y1 = lay.bbox
        want = (round((x1 - x0) * MAG_UNIT_UM, 3), round((y1 - y0) * MAG_UNIT_UM, 3))
        if macro.size is None or tuple(round(v, 3) for v in macro.size) != want:
            raise SignoffError(f"{lef_path}: SIZE {macro.size}, not the .mag's {want}")
        if not macro.pins:
            raise SignoffError(f"{lef_path}: no PIN")
        names = set(macro.pins)
        for label, expect in (("Magic's extraction", set(lay.ports)),
                              ("zucas/cells.py", set(lay.registry_ports or ()))):
            if label == "zucas/cells.py" and lay.registry_ports is None:
                continue
            if names != expect:
                res.failures.append(f"LEF pins {sorted(names)} differ from the ports of {label} "
                                    f"{sorted(expect)}")
    except SignoffError as e:
        res.failures.append(str(e))
        return res
    model, db = lay.model, lay.model.db
    dbu = model.ly.dbu
    for pin in macro.pins.values():
        if not pin.rects:
            res.failures.append(f"PIN {pin.name} has no PORT RECT")
        for layer, rect in pin.rects:
            pr = PinResult(pin.name, layer, rect)
            res.pins.append(pr)
            try:
                _check_rect(lay, pin.name, layer, rect, dbu, db, pr)
            except SignoffError as e:
                pr.failures.append(str(e))
    return res


def _check_rect(lay, pin, layer, rect, dbu, db, pr):
    model = lay.model
    region = LEF_LAYERS.get(layer)
    if region is None:
        raise SignoffError(f"LEF layer {layer} is not handled by the pin gate")
    net = lay.port_nets.get(pin)
    if net is None:
        raise SignoffError(f"Magic's extraction has no port {pin}")
    if isinstance(net, str):
        raise SignoffError(net)
    box = db.Box(*(_um_to_dbu(v, dbu, f"PIN {pin}") for v in rect))
    if box.area() <= 0:
        raise SignoffError("empty rectangle")
    shape = db.Region(box)
    own = model.shapes(net, region)
    name = pr.net = model.name_of(net, lay.net_names)
    left = shape - own
    if not left.is_empty():
        pr.failures.append(f"{left.area() * dbu * dbu:.6f} um2 not on net {name}'s {layer}"
                           f" at {_boxes_um(left, dbu)}")
    for other in model.nets:
        if other.cluster_id == net.cluster_id:
            continue
        hit = model.shapes(other, region).interacting(shape)
        if not hit.is_empty():
            pr.failures.append(f"touches net {model.name_of(other, lay.net_names)}'s {layer} "
                               f"at {_boxes_um(hit & shape, dbu) or _boxes_um(hit, dbu)}")


def _boxes_um(reg, dbu, n=3) -> str:
    out = []
    for p in list(reg.each())[:n]:
        b = p.bbox()
        out.append("(%.3f,%.3f;%.3f,%.3f)" % (b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu))
    return " ".join(out)


def check_cell(cell: str, magdir, gdsdir, lefdir, run_dir) -> CellResult:
    """The gate on one cell (short name from zucas/cells.py, or a cell name)."""
    reg = BY_SHORT.get(cell)
    name = reg.name if reg else cell
    run = Path(run_dir).resolve() / name
    if run.exists():
        shutil.rmtree(run)
    try:
        lay = load_layout(name, Path(magdir) / f"{name}.mag", Path(gdsdir) / f"{name}.gds", run,
                          reg.ports if reg else None)
    except SignoffError as e:
        return CellResult(name, failures=[str(e)])
    except Exception as e:             # a crash is a failure, never a pass
        return CellResult(name, failures=[f"crash: {type(e).__name__}: {e}"])
    try:
        with _KLAYOUT:
            return check_lef(lay, Path(lefdir) / f"{name}.lef")
    except Exception as e:
        return CellResult(name, failures=[f"crash: {type(e).__name__}: {e}"])


def gate(cells, magdir, gdsdir, lefdir, run_dir=None, procs: int = MAX_PROCS) -> list:
    """CellResults of every cell; Magic runs at most `procs` at a time."""
    cells = list(cells)
    if not cells:
        raise SignoffError("no cell to check")
    tmp = None
    if run_dir is None:
        tmp = tempfile.TemporaryDirectory(prefix="zucas_pins_")
        run_dir = tmp.name
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(procs, MAX_PROCS))) as ex:
            return list(ex.map(lambda c: check_cell(c, magdir, gdsdir, lefdir, run_dir), cells))
    finally:
        if tmp:
            tmp.cleanup()


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--mag", default=str(ROOT / "library" / "mag"))
    ap.add_argument("--gds", default=str(ROOT / "build" / "gds"))
    ap.add_argument("--lef", default=str(ROOT / "build" / "lef"))
    ap.add_argument("--run", default=None, help="run folder (default: a temporary one)")
    ap.add_argument("cells", nargs="+")
    a = ap.parse_args(argv)
    try:
        results = gate(a.cells, a.mag, a.gds, a.lef, a.run)
    except SignoffError as e:
        print(f"pin geometry gate: FAILED: {e}", file=sys.stderr)
        return 1
    for r in results:
        print(r.summary())
    bad = [r.cell for r in results if not r.ok]
    print(f"pin geometry gate: {len(results) - len(bad)}/{len(results)} cells pass"
          + (f"; failing: {' '.join(bad)}" if bad else ""))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())

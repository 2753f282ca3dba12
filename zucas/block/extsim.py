"""The block works after extraction (issue 7, section 2): ngspice on the merged block GDS's
Magic extraction with parasitic R and C, at tt_025C_1v80 and ss_100C_1v60, driven by a
fixed list of input vectors, against the outputs of the block's Verilog model.

Extraction (scripts/magic/block_extract_pex.tcl): capacitance to substrate and coupling
capacitance, with Magic's hierarchical adjustment between cells and routing, and resistance
(extresist, as the cells' own parasitic views of scripts/magic/views.tcl). Hierarchical SPICE,
`ext2spice cthresh 0 rthresh 0`; the R and C lines of each .subckt are then put in a canonical
order (zucas.signoff.views.canonical_pex): Magic writes them in a different order from run to
run. (Without resistance the worst tt slack read about 1 ns better on the unsized cells.)

Bench (corner data from zucas/char/corners.py): ideal PWL sources on the primary inputs with
0.1 ns 20-80 % edges (a linear ramp whose 50 % point is the change time), 0.05 pF on every
output, VPWR at the corner's supply. Each corner's VECTORS are shared out over ngspice sessions
of that corner (plan(): at most VECTORS_PER_SESSION consecutive vectors a session, PROCS
sessions at a time, one thread each); a session runs two transients over its vectors, the
sources altered between them, and the corner is judged on its sessions' merged measurements:
  1. function: each vector held FUNCTION_HOLD_NS; each output is read FUNCTION_READ_NS before
     the next change. A value not within RAIL_TOL x VDD of the Verilog model's value there is
     a functional failure: the block does not compute the function, even given four periods.
  2. timing: the constraints of the specification, section 8.1: period PERIOD_NS, each
     vector changing INPUT_DELAY_NS after a clock edge and held one period (a session over
     vectors k.. starts from the operating point of vector k - 1, the first from the last
     vector, so every vector is entered by a change, as in one run); each output is
     sampled at the next edge less OUTPUT_DELAY_NS, SAMPLE_NS = 4.0 ns after the change. It
     passes when it is within RAIL_TOL x VDD of its expected rail at the sample and its last
     50 % crossing in its period (the settling time, from the change) is no later than the
     sample, so it does not cross 50 % again before the next change. Slack = SAMPLE_NS -
     settling time; the worst slack is the least over every crossing. An output on the wrong
     side of 50 % for its whole period has not settled within it: its slack is below
     SAMPLE_NS - PERIOD_NS = -1 ns, a figure this run cannot measure, reported as such.
  Timing versus function: a miss in the timing transient only, at a corner whose function
  transient is clean, is a timing miss; anything off its rail in the function transient is a
  functional failure, whatever the timing transient shows.

Policy (issue 7): any functional failure fails the gate at every corner; a timing miss fails
it at tt and at ss is a figure not yet met (recorded with its slack, the gate still passes).
An unparsed line, a missing measurement, an ngspice error, a non-convergence, a Verilog model
that disagrees with the block's intended function or gives x: the gate fails. Each ngspice,
Magic and Icarus run has a hang guard sized from its count of work (zucas/guard.py); a guard
hit raises ExtsimError "could not run", naming the guard, and the gate fails.
"""
import bisect
import concurrent.futures
import os
import re
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from zucas import kit, spice
from zucas.block import netlist, tools
from zucas.char import corners as char_corners
from zucas.guard import Guard
from zucas import guard as hang_guard
from zucas.signoff.views import SignoffError, canonical_pex

EXTRACT_SCRIPT = tools.REPO / "scripts" / "magic" / "block_extract_pex.tcl"
DEFAULT_MODELS = tools.REPO / "library" / "verilog" / "zucas12t.v"

CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
FAIL_ON_TIMING = {"tt_025C_1v80": True, "ss_100C_1v60": False}   # issue 7's policy

# the specification, section 8.1
PERIOD_NS = 5.0
INPUT_DELAY_NS = 0.5
OUTPUT_DELAY_NS = 0.5
INPUT_SLEW_NS = 0.1                      # 20-80 %
LOAD_PF = 0.05
SAMPLE_NS = PERIOD_NS - OUTPUT_DELAY_NS - INPUT_DELAY_NS     # 4.0 ns after the change
RAIL_TOL = 0.10                          # within 10 % of VDD of the expected rail
FUNCTION_HOLD_NS = 20.0                  # phase 1: four periods per vector
FUNCTION_READ_NS = 0.25                  # phase 1 read this long before the next change
PHASES = ("function", "timing")
# Largest ngspice time step of each phase, chosen by the study of docs/extsim_accuracy.txt
# (zucas/block/extsim_accuracy.py) against steps of 0.02 / 0.002 ns: every settling time of the
# timing phase within 1 ps, every read value within 0.5 mV, the same verdicts, at tt and ss.
TMAX_NS = {"function": 1.0, "timing": 0.0125}

# A corner's vectors are shared out over ngspice sessions of that corner (the specification,
# section 7: a session never mixes corners): at most VECTORS_PER_SESSION consecutive vectors a
# session, the shares as equal as counts allow. A share starting at vector k > 0 starts from
# the DC operating point of vector k - 1, so each vector is entered by the same input change
# as in one session over the whole list. The shares depend on counts only: the verdicts do
# not depend on how many sessions run at a time.
VECTORS_PER_SESSION = 5
PROCS = 4                                # ngspice sessions at a time (one thread each)
PROCS_ENV = "ZUCAS_EXTSIM_PROCS"         # overrides PROCS (a shared machine); never the shares

# Hang guards (zucas/guard.py): limit = 8 x (base_s + units x unit_s). base_s and unit_s are
# idle-machine upper bounds taken from CPU time (/usr/bin/time, or ngspice's own analysis time;
# the machine was shared, so wall time was no measure), on the adder block (10597 elements):
# - ngspice: units = work_units(), thousands of element-steps. Start-up with the kit's models,
#   the netlist and two operating points: 6.9 s (tt) and 7.3 s (ss). Per unit over start-up:
#   0.53 and 0.81 ms in a 5-vector session at TMAX 0.2/0.01 ns (commit c457bd8); the study of
#   docs/extsim_accuracy.txt (commit 88e8334, TMAX 0.02/0.002 to 2/0.1 ns): up to 2.3 ms
#   while other runs loaded the machine. Time points beyond transient / TMAX: up to 29 a
#   vector and phase (EDGE_STEPS bounds them).
NGSPICE_BASE_S = 10.0
NGSPICE_UNIT_S = 2.5e-3
EDGE_STEPS = 50
# - Magic extraction with R and C: units = KiB of the merged GDS. Start-up and quit: 0.44 s;
#   the adder's 101 KiB GDS: 7.85 s (0.073 s a KiB).
MAGIC_BASE_S = 2.0
MAGIC_UNIT_S = 0.15
# - Icarus Verilog (iverilog, then vvp), units = vectors: 0.02 s and 0.01 s for 18 vectors.
IVERILOG_BASE_S = 2.0
IVERILOG_UNIT_S = 0.01

# (a, b, cin, sel, en), in this order. Vectors 1-3 switch every carry (0000 + 1111 with
# cin = 1) and back, with sel = 1 (y = s); vectors 4-6 switch every carry of 1111 + 0000 with
# sel = 0 (y = a = 1111), so z = y[3] & cout follows cout: the carry chain into z through the
# and-or stage's A2. Vectors 7-9 (1000 + 1111, sel = 1): bit 3 generates, so cout stays 1 and
# z = y[3] = s[3] = c3 follows cin through three carries, the sum XOR, the mux and the and-or
# stage's A1: the longest path into z. Vector 10 generates every carry; the rest mix
# propagate, generate and kill bits with both values of sel and en. Every output rises and
# falls somewhere in the list (tests/test_block_extsim.py checks it).
VECTORS = (
    (0, 0, 0, 1, 0), (0, 15, 0, 1, 0), (0, 15, 1, 1, 0), (0, 15, 0, 1, 0),
    (15, 0, 0, 0, 0), (15, 0, 1, 0, 0), (15, 0, 0, 0, 0),
    (8, 15, 0, 1, 0), (8, 15, 1, 1, 0), (8, 15, 0, 1, 0),
    (15, 15, 0, 1, 0), (0, 0, 1, 0, 1), (5, 10, 0, 1, 1), (10, 5, 1, 0, 0), (3, 12, 0, 1, 0),
    (8, 8, 1, 0, 1), (7, 9, 0, 1, 0), (6, 3, 1, 0, 0), (12, 4, 0, 1, 1), (1, 14, 1, 1, 0),
    (9, 6, 0, 0, 0), (9, 6, 0, 1, 0), (9, 6, 0, 0, 1), (14, 2, 1, 1, 0), (11, 13, 0, 0, 0),
    (4, 12, 1, 1, 1), (2, 13, 1, 0, 1),
)


class ExtsimError(tools.ToolError):
    pass


def vector_list(block=None):
    """VECTORS as {input bit name: 0/1} for the block (zucas_block's port names)."""
    block = block or netlist.block()
    out = []
    for a, b, cin, sel, en in VECTORS:
        v = {f"a[{i}]": (a >> i) & 1 for i in range(netlist.BITS)}
        v.update({f"b[{i}]": (b >> i) & 1 for i in range(netlist.BITS)})
        v.update(cin=cin, sel=sel, en=en)
        if set(v) != set(block.inputs):
            raise ExtsimError(f"vector inputs {sorted(v)} != block inputs {sorted(block.inputs)}")
        out.append({x: v[x] for x in block.inputs})
    return out


# --- extraction ----------------------------------------------------------------------------
def extract(gds: Path, top: str, workdir: Path) -> Path:
    """Magic extraction with parasitic R and C of the merged GDS -> <workdir>/<top>_pex.spice
    (R and C lines in canonical order). Raises ExtsimError on any failure."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    if not Path(gds).is_file():
        raise ExtsimError(f"GDS missing: {gds}")
    raw = workdir / f"{top}_pex_raw.spice"
    final = workdir / f"{top}_pex.spice"
    raw.unlink(missing_ok=True)
    final.unlink(missing_ok=True)
    rc = tools.pdk_root() / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    try:
        text = tools.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, EXTRACT_SCRIPT],
                         workdir / "extract.log", cwd=workdir,
                         env={"ZUCAS_GDS": str(Path(gds).resolve()), "ZUCAS_TOP": top,
                              "ZUCAS_SPICE": str(raw.resolve())}, guard=extract_guard(gds, top))
    except tools.ToolError as e:
        raise ExtsimError(str(e)) from None
    if "ZUCAS_EXT_ERROR" in text or "ZUCAS_EXT_DONE" not in text or not raw.is_file():
        raise ExtsimError(f"Magic extraction failed (log {workdir / 'extract.log'})")
    try:
        final.write_text(canonical_pex(raw.read_text()))
    except SignoffError as e:
        raise ExtsimError(str(e)) from e
    return final


def extract_guard(gds: Path, top: str) -> Guard:
    """The hang guard of the Magic extraction, from the size of the GDS it reads."""
    return Guard(f"Magic extraction (R and C) of {top}", round(Path(gds).stat().st_size / 1024, 1),
                 "KiB of GDS", MAGIC_UNIT_S, MAGIC_BASE_S)


def netlist_facts(text: str, top: str) -> dict:
    """Ports of .subckt top, the number of C, R and X lines of the whole netlist, and
    'elements': the R, C and sky130 devices of top flattened (each subckt's own counted once
    per instance), the size that sets an ngspice step's cost."""
    lines = spice.logical_lines(text, ExtsimError)
    ports = None
    own, calls, cur = {}, {}, None
    for ln in lines:
        f = ln.split()
        head = f[0].lower()
        if head == ".subckt" and len(f) > 1:
            cur = f[1]
            own[cur], calls[cur] = 0, []
            if cur == top:
                ports = [p for p in f[2:] if "=" not in p]
        elif head == ".ends":
            cur = None
        elif cur is not None and head[:1] in "rc":
            own[cur] += 1
        elif cur is not None and head[:1] == "x":
            model = next((w for w in reversed(f[1:]) if "=" not in w), "")
            if "sky130_fd_pr__" in model:
                own[cur] += 1
            else:
                calls[cur].append(model)

    def flat(name, seen=()):
        if name not in own or name in seen:
            raise ExtsimError(f"netlist: subckt {name} is not defined (or calls itself)")
        return own[name] + sum(flat(c, seen + (name,)) for c in calls[name])
    return {"ports": ports, "caps": sum(1 for ln in lines if ln[:1] in "Cc"),
            "resistors": sum(1 for ln in lines if ln[:1] in "Rr"),
            "devices": sum(1 for ln in lines if ln[:1] in "Xx" and "sky130_fd_pr__" in ln),
            "elements": flat(top) if ports is not None else None}


# --- the Verilog model -----------------------------------------------------------------------
def _bus_decls(names, kind):
    """Testbench declarations for port bit names ('a[0]'..), buses as [hi:lo]."""
    buses, plain = {}, []
    for n in names:
        m = re.match(r"^(\w+)\[(\d+)\]$", n)
        if m:
            buses.setdefault(m.group(1), []).append(int(m.group(2)))
        else:
            plain.append(n)
    out = [f"    {kind} [{max(i)}:{min(i)}] {b};" for b, i in buses.items()]
    out += [f"    {kind} {n};" for n in plain]
    return out, list(buses) + plain


def verilog_outputs(block, verilog: Path, models: Path, vecs, workdir: Path):
    """The block's structural Verilog with the library's cell models, simulated by Icarus
    Verilog on vecs (zero delay, one vector per PERIOD_NS): [{output: '0'|'1'|'x'|'z'}]."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for f, what in ((verilog, "block Verilog"), (models, "cell Verilog models")):
        if not Path(f).is_file():
            raise ExtsimError(f"{what} missing: {f}")
    ins, in_ports = _bus_decls(block.inputs, "reg")
    outs, out_ports = _bus_decls(block.outputs, "wire")
    conns = ", ".join(f".{p}({p})" for p in in_ports + out_ports)
    body = []
    for k, v in enumerate(vecs):
        body.append("        " + " ".join(f"{x} = 1'b{v[x]};" for x in block.inputs))
        fmt = " ".join("%b" for _ in block.outputs)
        body.append(f'        #{PERIOD_NS:g} $display("ZV {k} {fmt}", '
                    f'{", ".join(block.outputs)});')
    tb = ["`timescale 1ns / 1ps", "module tb;"] + ins + outs + [
        f"    {block.name} dut ({conns});", "    initial begin"] + body + [
        "        $finish;", "    end", "endmodule", ""]
    (workdir / "tb.v").write_text("\n".join(tb))
    text = tools.run(["iverilog", "-g2005", "-o", "tb.vvp", "tb.v", str(Path(verilog).resolve()),
                      str(Path(models).resolve())], workdir / "iverilog.log", cwd=workdir,
                     guard=Guard(f"iverilog of the {block.name} testbench", len(vecs), "vectors",
                                 IVERILOG_UNIT_S, IVERILOG_BASE_S))
    if text.strip():       # a warning (an implicit net, a port left open) is not passed over
        raise ExtsimError(f"iverilog printed: {text.strip().splitlines()[0]} "
                          f"(log {workdir / 'iverilog.log'})")
    text = tools.run(["vvp", "-n", "tb.vvp"], workdir / "vvp.log", cwd=workdir,
                     guard=Guard(f"vvp of the {block.name} testbench", len(vecs), "vectors",
                                 IVERILOG_UNIT_S, IVERILOG_BASE_S))
    got = {}
    for line in text.splitlines():
        f = line.split()
        if re.match(r"^tb\.v:\d+: \$finish called at \d+ \(1ps\)$", line):
            continue
        if not line.startswith("ZV ") or len(f) != 2 + len(block.outputs) \
                or not f[1].isdigit() or int(f[1]) in got:
            raise ExtsimError(f"Verilog simulation: unparsed line {line!r}")
        got[int(f[1])] = dict(zip(block.outputs, (x.lower() for x in f[2:])))
    if sorted(got) != list(range(len(vecs))):
        raise ExtsimError(f"Verilog simulation returned {len(got)} of {len(vecs)} vectors "
                          f"(log {workdir / 'vvp.log'})")
    return [got[k] for k in range(len(vecs))]


def expectation(block, verilog: Path, models: Path, vecs, workdir: Path):
    """(expected [{output: 0/1}], problems): the Verilog model's outputs, each compared with
    the block's intended function (Block.reference); x/z or a disagreement is a problem."""
    model = verilog_outputs(block, verilog, models, vecs, workdir)
    problems, expect = [], []
    for k, (v, got) in enumerate(zip(vecs, model)):
        ref = block.reference(v)
        row = {}
        for y in block.outputs:
            if got[y] not in ("0", "1"):
                problems.append(f"Verilog model: vector {k} {_vec_text(v)}: {y} = {got[y]}")
                row[y] = None
            else:
                row[y] = int(got[y])
                if row[y] != ref[y]:
                    problems.append(f"Verilog model: vector {k} {_vec_text(v)}: {y} = {row[y]}, "
                                    f"intended {ref[y]}")
        expect.append(row)
    return expect, problems


def _vec_text(v):
    a = sum(v[f"a[{i}]"] << i for i in range(netlist.BITS)) if "a[0]" in v else None
    if a is None:
        return str(v)
    b = sum(v[f"b[{i}]"] << i for i in range(netlist.BITS))
    more = "".join(f" {k}={v[k]}" for k in ("sel", "en") if k in v)
    return f"(a={a:04b} b={b:04b} cin={v['cin']}{more})"


# --- the bench -------------------------------------------------------------------------------
def node(port: str) -> str:
    """Deck node of a block port: VGND is ground, brackets become underscores."""
    if port == "VGND":
        return "0"
    return "n_" + re.sub(r"\W", "_", port).lower()


@dataclass(frozen=True)
class Session:
    """One ngspice session: vectors first .. first + count - 1 of a list of n_vectors, at one
    corner, both phases."""
    corner: str
    first: int
    count: int
    n_vectors: int

    @property
    def last(self) -> int:
        return self.first + self.count - 1

    @property
    def name(self) -> str:
        return f"{self.corner} vectors {self.first}-{self.last}"

    @property
    def folder(self) -> str:
        return f"{self.corner}/v{self.first:02d}-{self.last:02d}"

    @property
    def tag(self) -> str:
        return f"{self.corner} {self.first} {self.count}"


def shares(n_vectors: int, per_session: int = VECTORS_PER_SESSION):
    """[(first, count)]: n_vectors in consecutive shares of at most per_session, as equal as
    the counts allow (the larger shares first)."""
    if n_vectors < 1 or per_session < 1:
        raise ExtsimError(f"cannot share {n_vectors} vectors at {per_session} a session")
    m = -(-n_vectors // per_session)
    q, r = divmod(n_vectors, m)
    out, k = [], 0
    for i in range(m):
        c = q + (i < r)
        out.append((k, c))
        k += c
    return out


def plan(corner_names, n_vectors: int, per_session: int = VECTORS_PER_SESSION):
    """The sessions of a run: each corner's vectors shared out (shares()), corners never
    mixed; in order of submission (each share at every corner in turn)."""
    return [Session(c, first, count, n_vectors)
            for first, count in shares(n_vectors, per_session) for c in corner_names]


def whole(corner: str, n_vectors: int) -> Session:
    """One session over the whole list (the plan of per_session >= n_vectors)."""
    return Session(corner, 0, n_vectors, n_vectors)


def procs() -> int:
    """Sessions at a time: PROCS, or the positive integer in $ZUCAS_EXTSIM_PROCS."""
    v = os.environ.get(PROCS_ENV)
    if v is None:
        return PROCS
    if not v.isdigit() or int(v) < 1:
        raise ExtsimError(f"{PROCS_ENV}={v!r} is not a positive integer")
    return int(v)


def slot_length(phase: str) -> float:
    return FUNCTION_HOLD_NS if phase == "function" else PERIOD_NS


def schedule(n_vectors: int, phase: str, first: int = 0, count: int = None):
    """Slots of one phase's transient over vectors first .. first + count - 1 (default: all):
    [(vector index, change time ns, length ns)]. Clock edge j at j x length; the j-th vector
    of the share changes INPUT_DELAY_NS after it (the 50 % point of its ramp) and is held one
    length. The transient starts from the operating point of initial_vector()."""
    length = slot_length(phase)
    count = n_vectors - first if count is None else count
    if first < 0 or count < 1 or first + count > n_vectors:
        raise ExtsimError(f"no share of {count} vectors from {first} in {n_vectors}")
    return [(first + j, round(j * length + INPUT_DELAY_NS, 6), length) for j in range(count)]


def initial_vector(n_vectors: int, phase: str, first: int = 0) -> int:
    """The vector whose DC operating point a transient starts from: for a share starting at
    vector k > 0, vector k - 1 (k is entered from k - 1, as in one long run); for the first
    share, the function phase from vector 0 itself (no change at its slot) and the timing
    phase from the last vector, so that vector 0 is entered by a change too."""
    if first > 0:
        return first - 1
    return 0 if phase == "function" else n_vectors - 1


def entered_from(sessions, phase: str) -> dict:
    """{vector: the vector it is entered from} in one phase of a plan's sessions (one corner):
    the one before it in its share, or the share's initial vector. A vector in two sessions
    raises ExtsimError."""
    out = {}
    for s in sessions:
        prev = initial_vector(s.n_vectors, phase, s.first)
        for k, _, _ in schedule(s.n_vectors, phase, s.first, s.count):
            if k in out:
                raise ExtsimError(f"vector {k} in two sessions of {s.corner}")
            out[k] = prev
            prev = k
    return out


def pwl(values, slots, initial, vdd):
    """PWL points (ngspice vector syntax: t v t v ...) of one input: values[k] (0/1) per
    vector, starting from values[initial], changing as in slots."""
    ramp = INPUT_SLEW_NS * char_corners.RAMP_FULL_PER_SLEW
    prev = values[initial]
    pts = [(0.0, prev * vdd)]
    for k, t, _ in slots:
        if values[k] != prev:
            pts.append((t - ramp / 2, prev * vdd))
            pts.append((t + ramp / 2, values[k] * vdd))
            prev = values[k]
    return " ".join(f"{t:.10g}n {v:.6g}" for t, v in pts)


def wave_file(phase: str) -> str:
    return f"wave_{phase}.txt"


def tran_ns(session: Session, phase: str) -> float:
    """Length of a session's transient in one phase: to the end of its last slot."""
    return round(session.count * slot_length(phase) + INPUT_DELAY_NS, 6)


def work_units(session: Session, elements: int, tmax=None) -> float:
    """The count of work of a session for its hang guard: thousands of element-steps. Steps:
    over its phases, transient length / TMAX plus EDGE_STEPS a vector (ngspice's shorter steps
    at the edges); elements: the flattened netlist's R, C and devices."""
    tmax = tmax or TMAX_NS
    steps = sum(tran_ns(session, ph) / tmax[ph] + EDGE_STEPS * session.count for ph in PHASES)
    return round(steps * elements / 1000, 1)


def session_guard(session: Session, elements: int, tmax=None) -> Guard:
    return Guard(f"ngspice session {session.name}", work_units(session, elements, tmax),
                 "thousand element-steps", NGSPICE_UNIT_S, NGSPICE_BASE_S)


def deck(corner, netlist_file: str, top: str, ports, block, vecs, session: Session = None,
         tmax=None):
    """The ngspice deck of one session (default: every vector at `corner`): the function
    phase's transient, then the sources altered to the timing phase's and a second transient;
    each phase's output waveforms go to wave_file(phase) (wrdata), then its transient time
    points and the analyses' CPU time so far (rusage)."""
    V = corner.vdd
    n = len(vecs)
    session = session or whole(corner.name, n)
    tmax = tmax or TMAX_NS
    if session.corner != corner.name or session.n_vectors != n:
        raise ExtsimError(f"session {session.name} of {session.n_vectors} vectors is not one of "
                          f"{corner.name} with {n}")
    slots = {ph: schedule(n, ph, session.first, session.count) for ph in PHASES}
    src = {ph: {x: pwl([v[x] for v in vecs], slots[ph], initial_vector(n, ph, session.first), V)
                for x in block.inputs} for ph in PHASES}
    L = [f"* zucas extracted simulation of {top} at {corner.name}, vectors {session.first} to "
         f"{session.last} of {n} (generated by zucas.block.extsim)",
         f'.lib "{kit.model_lib(ExtsimError)}" {corner.section}', f'.include "{netlist_file}"',
         f".temp {corner.temp_c:g}", f"VPWR {node('VPWR')} 0 {V:g}"]
    for x in block.inputs:
        L.append(f"V{node(x)} {node(x)} 0 PWL({src['function'][x]})")
    for y in block.outputs:
        L.append(f"CL{node(y)} {node(y)} 0 {LOAD_PF:g}p")
    L.append("Xblock " + " ".join(node(p) for p in ports) + f" {top}")
    L += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8"]
    for ph in PHASES:
        if ph != PHASES[0]:
            L += [f"alter @V{node(x)}[pwl] = [ {src[ph][x]} ]" for x in block.inputs]
        tstop = tran_ns(session, ph)
        L += [f"tran {tmax[ph]:g}n {tstop:g}n 0 {tmax[ph]:g}n",
              f"wrdata {wave_file(ph)} " + " ".join(f"v({node(y)})" for y in block.outputs),
              "rusage tranpoints", "rusage time", f'echo "ZUCAS_EXTSIM_PHASE {ph}"']
    L += [f'echo "ZUCAS_EXTSIM_DONE {session.tag}"', ".endc", ".end", ""]
    return "\n".join(L)


def run_ngspice(deck_text: str, workdir: Path, guard: Guard):
    """ngspice in batch in workdir with a one-thread .spiceinit, under its hang guard;
    (exit code, log text). A guard hit raises ExtsimError ("could not run", naming it)."""
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text("set num_threads=1\n")
    (workdir / "deck.sp").write_text(deck_text)
    tools.need("ngspice")
    r = hang_guard.run(["ngspice", "-b", "deck.sp"], guard, error=ExtsimError, cwd=workdir,
                       capture_output=True, text=True, errors="replace",
                       env=dict(os.environ, OMP_NUM_THREADS="1"), stdin=subprocess.DEVNULL)
    log = r.stdout + r.stderr
    (workdir / "deck.sp.log").write_text(log)
    return r.returncode, log


# ngspice log lines that mean the run is not to be trusted
_LOG_BAD = re.compile(r"(?i)\berror\b|timestep too small|singular matrix|no convergence|"
                      r"simulation\(s\) aborted|gmin stepping failed|source stepping failed|"
                      r"unknown (sub)?circuit|could not find|can't find")


def log_problems(log: str, tag: str, rc: int) -> list:
    """Problems of a session's ngspice log (tag: Session.tag, echoed at the end of its
    control block)."""
    problems = []
    if rc != 0:
        problems.append(f"ngspice exited {rc}")
    problems += [f"ngspice: {ln.strip()}" for ln in log.splitlines() if _LOG_BAD.search(ln)]
    for ph in PHASES:
        if not re.search(rf"^ZUCAS_EXTSIM_PHASE {ph}\s*$", log, re.M):
            problems.append(f"ngspice did not finish the {ph} phase")
    if not re.search(rf"^ZUCAS_EXTSIM_DONE {re.escape(tag)}\s*$", log, re.M):
        problems.append("ngspice did not reach the end of its control block")
    return problems


def log_figures(log: str):
    """({'points': {phase: its transient time points}, 'cpu': {phase: its analysis CPU time},
    'cpu_s': the analyses' CPU time}, problems) from the rusage lines before each phase's end
    marker in a session's log (deck()). ngspice counts both over the session's analyses: a
    phase's own figure is the difference from the phase before. A figure missing is a
    problem."""
    figs, problems, seen = {"points": {}, "cpu": {}, "cpu_s": None}, [], {}
    total = {"points": 0, "cpu": 0.0}
    for ln in log.splitlines():
        m = re.match(r"^Transient timepoints = (\d+)\s*$", ln)
        if m:
            seen["points"] = int(m.group(1))
        m = re.match(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", ln)
        if m:
            seen["cpu"] = float(m.group(1))
        m = re.match(r"^ZUCAS_EXTSIM_PHASE (\w+)\s*$", ln)
        if m:
            for k, v in seen.items():
                figs[k][m.group(1)] = round(v - total[k], 2)
                total[k] = v
            seen = {}
    for ph in PHASES:
        for k, what in (("points", "time points"), ("cpu", "analysis time")):
            if ph not in figs[k]:
                problems.append(f"ngspice log gives no {what} of the {ph} phase")
    if not problems:
        figs["cpu_s"] = round(total["cpu"], 2)
    return figs, problems


def read_waves(text: str, names):
    """wrdata text (wr_singlescale, wr_vecnames) -> (times ns, {name: volts}). Every line must
    read: a header naming `time` and exactly `names`, then rows of len(names) + 1 numbers with
    rising time. Raises ExtsimError otherwise."""
    lines = text.splitlines()
    if not lines:
        raise ExtsimError("waveform file is empty")
    head = lines[0].split()
    if head != ["time"] + list(names):
        raise ExtsimError(f"waveform header {head} != {['time'] + list(names)}")
    ts, cols = [], [[] for _ in names]
    for i, ln in enumerate(lines[1:], start=2):
        f = ln.split()
        try:
            vals = [float(x) for x in f]
        except ValueError:
            raise ExtsimError(f"waveform line {i} unparsed: {ln!r}") from None
        if len(vals) != len(names) + 1:
            raise ExtsimError(f"waveform line {i} has {len(vals)} numbers, not {len(names) + 1}")
        t = vals[0] * 1e9
        if ts and t < ts[-1]:
            raise ExtsimError(f"waveform line {i}: time goes back ({t} ns after {ts[-1]} ns)")
        ts.append(t)
        for c, v in zip(cols, vals[1:]):
            c.append(v)
    if len(ts) < 2:
        raise ExtsimError("waveform has fewer than two points")
    return ts, dict(zip(names, cols))


def value_at(ts, vs, t):
    """Linear interpolation of the waveform at t (ns); ExtsimError outside it."""
    if t < ts[0] or t > ts[-1]:
        raise ExtsimError(f"no waveform at {t} ns (it spans {ts[0]}..{ts[-1]} ns)")
    i = bisect.bisect_left(ts, t)
    if ts[i] == t or i == 0:
        return vs[i]
    t0, t1, v0, v1 = ts[i - 1], ts[i], vs[i - 1], vs[i]
    return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)


def crossings(ts, vs, level, t0, t1):
    """Times (ns) in (t0, t1] where the waveform crosses `level` (linear between points)."""
    out = []
    i = max(bisect.bisect_left(ts, t0) - 1, 0)
    j = min(bisect.bisect_right(ts, t1), len(ts) - 1)
    for k in range(i, j):
        a, b = vs[k] - level, vs[k + 1] - level
        if (a < 0 <= b) or (b < 0 <= a):
            tc = ts[k] + (ts[k + 1] - ts[k]) * (-a) / (b - a) if b != a else ts[k + 1]
            if t0 < tc <= t1:
                out.append(tc)
    return out


def measure(ts, waves, phase, slots, outputs, vdd):
    """Measurements of one phase's slots and outputs: [{'phase', 'vector', 'output', 'v_read'
    (V at the read time), 'settle' (last 50 % crossing in the slot, ns from the change, None
    if none)}]. Function slots are read FUNCTION_READ_NS before their end, timing slots
    SAMPLE_NS after their change."""
    out = []
    for k, t, length in slots:
        read = t + (SAMPLE_NS if phase == "timing" else length - FUNCTION_READ_NS)
        for y in outputs:
            vs = waves[y]
            cr = crossings(ts, vs, vdd * char_corners.DELAY_TH, t, t + length)
            out.append({"phase": phase, "vector": k, "output": y,
                        "v_read": value_at(ts, vs, read),
                        "settle": round(cr[-1] - t, 6) if cr else None})
    return out


def judge(meas, expect, outputs, n_vectors, vdd, vecs=None, unread=frozenset()):
    """Verdict of one corner from its measurements and the expected outputs.

    Returns {'function': [problems], 'timing': [misses], 'errors': [problems],
    'worst_slack': ns or None, 'worst': (vector, output) or None, 'unsettled': bool,
    'settle': {(vector, output): ns}}. A measurement missing or not a number is an error; a
    function slot off its expected rail is a function problem; a timing slot off its rail at
    the sample, or with its last 50 % crossing after SAMPLE_NS, is a timing miss. The worst
    slack is the least SAMPLE_NS - settle over every crossing of the timing phase;
    'unsettled' is True when an output stayed on the wrong side of 50 % for its whole
    period (its slack is then below SAMPLE_NS - PERIOD_NS). unread: (phase, vector) pairs
    whose waveforms did not read (an error of their session already), not reported again as
    missing measurements."""
    res = {"function": [], "timing": [], "errors": [], "worst_slack": None, "worst": None,
           "unsettled": False, "settle": {}, "rows": []}
    seen = {}
    for m in meas:
        try:
            key = (m["phase"], int(m["vector"]), m["output"])
            v = m["v_read"]
            settle = m["settle"]
        except (KeyError, TypeError, ValueError) as e:
            res["errors"].append(f"unreadable measurement {m!r} ({type(e).__name__})")
            continue
        if key in seen:
            res["errors"].append(f"measurement repeated: {key}")
        seen[key] = (v, settle)
    for phase in PHASES:
        for k in range(n_vectors):
            for y in outputs:
                key = (phase, k, y)
                if key not in seen and (phase, k) in unread:
                    continue
                if key not in seen:
                    res["errors"].append(f"missing measurement: {phase} vector {k} {y}")
                    continue
                v, settle = seen[key]
                if not isinstance(v, (int, float)) or v != v or \
                        (settle is not None and (not isinstance(settle, (int, float))
                                                 or settle != settle)):
                    res["errors"].append(f"measurement not a number: {phase} vector {k} {y} "
                                         f"({v!r}, {settle!r})")
                    continue
                want = expect[k][y] if k < len(expect) else None
                if want not in (0, 1):
                    res["errors"].append(f"no expected value: vector {k} {y}")
                    continue
                vt = _vec_text(vecs[k]) if vecs else ""
                on_rail = abs(v - want * vdd) <= RAIL_TOL * vdd
                late = phase == "timing" and settle is not None and settle > SAMPLE_NS
                res["rows"].append((phase, k, y, want, v, settle,
                                    "ok" if on_rail and not late else "MISS"))
                if phase == "function":
                    if not on_rail:
                        res["function"].append(
                            f"vector {k} {vt}: {y} = {v:.3f} V after {FUNCTION_HOLD_NS:g} ns, "
                            f"expected {want}")
                    continue
                if settle is not None:
                    res["settle"][(k, y)] = settle
                    slack = round(SAMPLE_NS - settle, 6)
                    if res["worst_slack"] is None or slack < res["worst_slack"]:
                        res["worst_slack"], res["worst"] = slack, (k, y)
                if not on_rail or late:
                    why = []
                    if not on_rail:
                        why.append(f"{v:.3f} V at {SAMPLE_NS:g} ns, expected {want}")
                    if settle is None and (v > vdd * char_corners.DELAY_TH) != bool(want):
                        res["unsettled"] = True
                        why.append("on the wrong side of 50 % for its whole period "
                                   f"(slack below {SAMPLE_NS - PERIOD_NS:g} ns)")
                    elif settle is None:
                        why.append("no 50 % crossing in its period")
                    else:
                        why.append(f"settles at {settle:.4f} ns (slack "
                                   f"{SAMPLE_NS - settle:.4f} ns)")
                    res["timing"].append(f"vector {k} {vt}: {y}: " + ", ".join(why))
    return res


def corner_problems(name: str, res: dict, fail_on_timing: bool):
    """(problems that fail the gate, timing misses recorded as not met) of one corner."""
    problems = [f"{name}: {p}" for p in res["errors"]]
    problems += [f"{name}: function: {p}" for p in res["function"]]
    unmet = []
    if res["timing"]:
        text = [f"{name}: timing: {p}" for p in res["timing"]]
        if fail_on_timing or res["function"] or res["errors"]:
            problems += text
        else:
            unmet = text
    return problems, unmet


def slack_text(res: dict) -> str:
    """The worst slack in words. An output that missed without crossing 50 % in its period
    has a slack below SAMPLE_NS - PERIOD_NS that this run cannot measure: it is named as such,
    with the worst measured slack beside it."""
    words = []
    if res.get("unsettled"):
        words.append(f"below {SAMPLE_NS - PERIOD_NS:g} ns (an output not settled within its "
                     f"period)")
    if res.get("worst_slack") is not None:
        k, y = res["worst"]
        words.append(f"{res['worst_slack']:.4f} ns ({y}, vector {k}"
                     f"{', the worst measured' if words else ''})")
    return ", ".join(words) or "none measured (no output crossed 50 %)"


def simulate_session(session: Session, spice_file: Path, top: str, ports, block, vecs,
                     elements: int, workdir: Path, tmax=None):
    """One ngspice session, measured (not judged: a corner is judged on all its sessions'
    measurements, judge_corner()). Returns {'session', 'seconds' (wall), 'cpu_s', 'points',
    'cpu', 'meas', 'unread', 'errors'}. A hang-guard hit raises ExtsimError ("could not
    run")."""
    corner = char_corners.corner(session.corner)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for ph in PHASES:
        (workdir / wave_file(ph)).unlink(missing_ok=True)
    t0 = time.monotonic()
    rc, log = run_ngspice(deck(corner, str(Path(spice_file).resolve()), top, ports, block, vecs,
                               session, tmax), workdir, session_guard(session, elements, tmax))
    seconds = round(time.monotonic() - t0, 2)
    problems = log_problems(log, session.tag, rc)
    figs, p = log_figures(log)
    problems += p
    texts = {}
    for ph in PHASES:
        f = workdir / wave_file(ph)
        if f.is_file():
            texts[ph] = f.read_text()
        else:
            problems.append(f"ngspice wrote no waveform file {f.name}")
    meas, unread, errors = measure_session(texts, block, session, corner.vdd)
    return {"session": session, "seconds": seconds, "cpu_s": figs["cpu_s"], "cpu": figs["cpu"],
            "points": figs["points"], "meas": meas, "unread": unread,
            "errors": [f"{session.name}: {e}" for e in problems + errors]}


def measure_session(texts: dict, block, session: Session, vdd):
    """measure() of a session's waveform files' texts ({phase: text}): (measurements,
    unread (phase, vector) pairs, errors). A phase missing or a file that does not read, or
    that does not span the session's slots, is an error, never a pass."""
    names = [f"v({node(y)})" for y in block.outputs]
    meas, unread, errors = [], set(), []
    for ph in PHASES:
        slots = schedule(session.n_vectors, ph, session.first, session.count)
        try:
            if ph not in texts:
                raise ExtsimError("no waveforms")
            ts, w = read_waves(texts[ph], names)
            end = slots[-1][1] + slots[-1][2]
            if ts[0] > 0 or ts[-1] < end - 1e-6:
                raise ExtsimError(f"waveform spans {ts[0]}..{ts[-1]} ns, not 0..{end} ns")
            waves = {y: w[n] for y, n in zip(block.outputs, names)}
            meas += measure(ts, waves, ph, slots, block.outputs, vdd)
        except ExtsimError as e:
            errors.append(f"{ph} phase: {e}")
            unread |= {(ph, k) for k, _, _ in slots}
    return meas, unread, errors


def judge_corner(results, block, vecs, expect, vdd):
    """judge() of one corner on the merged measurements of its sessions (simulate_session()
    results); their errors come first. The sessions must hold every vector once."""
    errors, meas, unread, held = [], [], set(), []
    for r in results:
        errors += r["errors"]
        meas += r["meas"]
        unread |= r["unread"]
        held += list(range(r["session"].first, r["session"].last + 1))
    if sorted(held) != list(range(len(vecs))):
        errors.append(f"the sessions hold vectors {sorted(held)}, not each of 0-{len(vecs) - 1} "
                      f"once")
    res = judge(meas, expect, block.outputs, len(vecs), vdd, vecs, unread=frozenset(unread))
    res["errors"] = errors + res["errors"]
    return res


def judge_waves(texts: dict, block, vecs, expect, vdd):
    """judge() of one session's waveform files' texts ({phase: text}) over the whole list of
    vectors (the single-session plan)."""
    meas, unread, errors = measure_session(texts, block, whole("", len(vecs)), vdd)
    res = judge(meas, expect, block.outputs, len(vecs), vdd, vecs, unread=frozenset(unread))
    res["errors"] = errors + res["errors"]
    return res


def run_sessions(sessions, spice_file: Path, top: str, ports, block, vecs, elements: int,
                 workdir: Path, tmax=None, jobs: int = None):
    """simulate_session() of each session, jobs (default procs()) at a time, each in
    workdir/<session.folder>; results in the order of `sessions`. A session that could not
    run (its hang guard) raises ExtsimError once the sessions already started have ended;
    sessions not yet started are cancelled."""
    jobs = jobs or procs()
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = [ex.submit(simulate_session, s, spice_file, top, ports, block, vecs, elements,
                          Path(workdir) / s.folder, tmax) for s in sessions]
        try:
            return [f.result() for f in futs]
        except BaseException:
            for f in futs:
                f.cancel()
            raise


def run(gds: Path, block, verilog: Path, workdir: Path, models: Path = None,
        corner_names=CORNERS, vecs=None, per_session: int = VECTORS_PER_SESSION):
    """The whole check: extraction of `gds`, the expectation from `verilog` (the block's
    structural Verilog) with the cell models `models` (default DEFAULT_MODELS), each corner's
    vectors shared out over ngspice sessions of that corner (plan(); procs() at a time), each
    corner judged on its sessions' merged measurements. Returns (problems, summary). problems
    fail the gate; summary holds each corner's result, the timing misses that are figures not
    yet met (summary['unmet']), each session's figures and run times. Raises ExtsimError when
    a step cannot run (a hang guard hit among them)."""
    models = models or DEFAULT_MODELS
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    vecs = vecs or vector_list(block)
    top = block.name
    t0 = time.monotonic()
    spice_file = extract(gds, top, workdir / "extract")
    t_extract = round(time.monotonic() - t0, 2)
    facts = netlist_facts(spice_file.read_text(), top)
    problems = []
    want_ports = set(block.inputs) | set(block.outputs) | {"VPWR", "VGND"}
    if facts["ports"] is None:
        raise ExtsimError(f"no .subckt {top} in {spice_file}")
    if set(facts["ports"]) != want_ports or len(facts["ports"]) != len(want_ports):
        problems.append(f"extracted ports {sorted(facts['ports'])} != block ports "
                        f"{sorted(want_ports)}")
    if facts["caps"] == 0:
        problems.append(f"{spice_file}: no parasitic capacitors")
    if facts["resistors"] == 0:
        problems.append(f"{spice_file}: no parasitic resistors")
    expect, p = expectation(block, verilog, models, vecs, workdir / "verilog")
    problems += p
    if problems:
        return problems, {"extract_seconds": t_extract, "caps": facts["caps"],
                          "headline": "not simulated: " + problems[0]}
    sessions = plan(corner_names, len(vecs), per_session)
    t0 = time.monotonic()
    results = run_sessions(sessions, spice_file, top, facts["ports"], block, vecs,
                           facts["elements"], workdir)
    t_sim = round(time.monotonic() - t0, 2)
    summary = {"extract_seconds": t_extract, "caps": facts["caps"],
               "resistors": facts["resistors"], "devices": facts["devices"],
               "elements": facts["elements"], "netlist": str(spice_file),
               "vectors": len(vecs), "corners": {}, "unmet": [], "sessions": [],
               "simulation_seconds": t_sim, "jobs": procs()}
    for r in results:
        s = r["session"]
        summary["sessions"].append({
            "corner": s.corner, "first": s.first, "last": s.last, "folder": s.folder,
            "tran_ns": {ph: tran_ns(s, ph) for ph in PHASES}, "tmax_ns": dict(TMAX_NS),
            "points": r["points"], "seconds": r["seconds"], "cpu_s": r["cpu_s"],
            "guard_s": round(session_guard(s, facts["elements"]).limit_s)})
    words, judged = [], []
    for c in corner_names:
        rs = [r for r in results if r["session"].corner == c]
        res = judge_corner(rs, block, vecs, expect, char_corners.corner(c).vdd)
        judged.append((c, res))
        p, unmet = corner_problems(c, res, FAIL_ON_TIMING.get(c, True))
        problems += p
        summary["unmet"] += unmet
        state = ("FAIL" if p else "figure not yet met" if unmet else "pass")
        summary["corners"][c] = {
            "state": state, "worst_slack": res["worst_slack"],
            "worst": list(res["worst"]) if res["worst"] else None,
            "unsettled": res["unsettled"], "sessions": len(rs),
            "seconds": max(r["seconds"] for r in rs),
            "function_failures": len(res["function"]), "timing_misses": len(res["timing"]),
            "errors": len(res["errors"]), "per_output": per_output(block, res),
            "settle": {f"{k} {y}": t for (k, y), t in sorted(res["settle"].items())}}
        words.append(f"{c}: {state}, worst slack {slack_text(res)}, "
                     f"{len(res['timing'])} timing misses, "
                     f"{len(res['function'])} function failures ({len(rs)} ngspice sessions, "
                     f"the longest {max(r['seconds'] for r in rs)} s)")
    words.append(f"{len(vecs)} vectors, extraction with R and C to ground and coupling "
                 f"({facts['resistors']} resistors, {facts['caps']} capacitors) {t_extract} s; "
                 f"{len(sessions)} ngspice sessions, {summary['jobs']} at a time, {t_sim} s")
    summary["headline"] = "; ".join(words)
    report = workdir / "report.txt"
    report.write_text(report_text(block, vecs, judged, summary))
    summary["report"] = str(report)
    return problems, summary


def per_output(block, res: dict) -> dict:
    """{output: {'settle', 'slack', 'vector'}}: each output's latest settling (least slack)
    over the timing phase's vectors; None where the output never crossed 50 %."""
    out = {}
    for y in block.outputs:
        s = [(t, k) for (k, yy), t in res["settle"].items() if yy == y]
        if s:
            t, k = max(s)
            out[y] = {"settle": t, "slack": round(SAMPLE_NS - t, 6), "vector": k}
        else:
            out[y] = None
    return out


def sessions_text(summary) -> list:
    """Lines of the sessions' table: corner, vectors, transient length and TMAX of each phase,
    ngspice time points, wall time, the analyses' CPU time and the hang guard."""
    ss = summary.get("sessions") or []
    L = [f"ngspice sessions ({summary.get('jobs')} at a time, one thread each; cpu s: ngspice's "
         f"analysis time, start-up not counted; guard s: the session's hang guard):",
         f"  {'corner':13} {'vectors':7} {'function ns':>11} {'timing ns':>9} {'tmax ns':>12} "
         f"{'points':>13} {'wall s':>7} {'cpu s':>7} {'guard s':>7}"]
    for s in ss:
        tm = "/".join(f"{s['tmax_ns'][ph]:g}" for ph in PHASES)
        pts = "/".join(str(s["points"].get(ph, "?")) for ph in PHASES)
        cpu = "?" if s["cpu_s"] is None else f"{s['cpu_s']:.1f}"
        L.append(f"  {s['corner']:13} {s['first']:>3}-{s['last']:<3} "
                 f"{s['tran_ns']['function']:>11g} {s['tran_ns']['timing']:>9g} {tm:>12} "
                 f"{pts:>13} {s['seconds']:>7.1f} {cpu:>7} {s['guard_s']:>7}")
    return L


def report_text(block, vecs, judged, summary) -> str:
    """The sessions, then the per-vector, per-output table of every corner (judged:
    [(corner, judge() result)]); written as <workdir>/report.txt."""
    L = [f"extracted simulation of {block.name}: sample {SAMPLE_NS:g} ns after each input "
         f"change, rail within {RAIL_TOL:.0%} of VDD, function read after "
         f"{FUNCTION_HOLD_NS - FUNCTION_READ_NS:g} ns", summary["headline"].replace("; ", "\n"), ""]
    L += sessions_text(summary) + [""]
    for c, res in judged:
        L.append(f"== {c}: {summary['corners'][c]['state']}")
        for y, w in per_output(block, res).items():
            L.append(f"  {y}: " + ("no 50 % crossing" if w is None else
                                   f"latest settling {w['settle']:.4f} ns (vector {w['vector']}), "
                                   f"slack {w['slack']:.4f} ns"))
        L.append(f"  {'phase':8} {'vec':>3} {'inputs':28} {'out':5} exp {'V':>7} "
                 f"{'settle ns':>9} {'slack ns':>9} state")
        for ph, k, y, want, v, settle, state in res["rows"]:
            st = "-" if settle is None else f"{settle:.4f}"
            sl = "-" if settle is None or ph != "timing" else f"{SAMPLE_NS - settle:.4f}"
            L.append(f"  {ph:8} {k:3} {_vec_text(vecs[k]):28} {y:5} {want:3} {v:7.3f} "
                     f"{st:>9} {sl:>9} {state}")
        L += [f"  problem: {p}" for p in res["errors"]]
    return "\n".join(L) + "\n"


def step(setup, merged_gds: Path, out: Path, models: Path = None):
    """The flow's step "extsim": (problems, summary, value) for zucas.block.flow._step. The
    expectation comes from setup.verilog (the generated block) with the cell models `models`,
    else setup.cell_verilog if the setup has one, else DEFAULT_MODELS."""
    models = models or getattr(setup, "cell_verilog", None) or DEFAULT_MODELS
    problems, summary = run(merged_gds, setup.block, setup.verilog, Path(out) / "extsim",
                            models=models)
    return problems, summary, True


FIGURE_CORNER = "ss_100C_1v60"


def figure(summary: dict):
    """(step name, problems, summary) of the ss timing figure, for the flow's
    Gate.record(..., figure=True): its problems are the ss timing misses (a figure not yet
    met), or a note that the figure was not measured (the gate itself then fails)."""
    name = f"extsim_{FIGURE_CORNER}"
    c = (summary or {}).get("corners", {}).get(FIGURE_CORNER)
    if c is None:
        return name, [f"{FIGURE_CORNER}: extracted simulation not run"], {
            "headline": f"extracted simulation at {FIGURE_CORNER}: not run"}
    problems = [p for p in summary.get("unmet", []) if p.startswith(FIGURE_CORNER + ":")]
    if c["state"] == "FAIL":
        problems.append(f"{FIGURE_CORNER}: not measured (the extsim gate failed at this corner)")
    res = {"worst_slack": c["worst_slack"], "worst": c["worst"], "unsettled": c["unsettled"]}
    return name, problems, {
        "corner": FIGURE_CORNER, "slack": c["worst_slack"], "unsettled": c["unsettled"],
        "headline": f"extracted simulation at {FIGURE_CORNER}: worst slack {slack_text(res)}"}

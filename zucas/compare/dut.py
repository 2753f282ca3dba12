"""What the bench simulates: a device under test (one cell, or a kit cell driving a kit inverter).

A Dut names its netlist files, its instances (subcircuit and {port: net}), the inputs the bench
drives (DCVS pairs driven complementarily on one ramp), the outputs it loads (every output
carries the load) and each output's function of the inputs. Nets: input or output pin P is
net n_<p>; VPWR and VPB are the nets vpwr and vpb (one source each); VGND and VNB are ground.
Port order is read from each netlist's own .subckt line; ports are matched by name.
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

from zucas.cells import Cell
from zucas.compare import CompareError
from zucas.signoff.views import SignoffError, subckt_ports

POWER_NET = {"VPWR": "vpwr", "VPB": "vpb", "VGND": "0", "VNB": "0"}


def net(pin: str) -> str:
    return "n_" + pin.lower()


@dataclass(frozen=True)
class Dut:
    label: str                   # names the session and the table row
    netlists: tuple              # files to .include
    instances: tuple             # ((subckt, ((port, net), ...)), ...)
    inputs: tuple                # driven input pins
    outputs: tuple               # loaded output pins
    functions: dict = field(default_factory=dict)   # output -> Liberty function of the inputs
    pairs: tuple = ()            # DCVS input pairs ((true, complement), ...)
    cells: tuple = ()            # full names of the cells in it (for the area)


def ports_of(netlist: Path, name: str) -> list:
    p = Path(netlist)
    if not p.is_file():
        raise CompareError(f"missing netlist {p}")
    try:
        return subckt_ports(p.read_text(), name)
    except SignoffError as e:
        raise CompareError(f"{p}: {e}") from e


def _connect(ports, name, pinnet: dict):
    want = set(pinnet) | set(POWER_NET)
    if set(ports) != want or len(ports) != len(set(ports)):
        raise CompareError(f"{name}: extracted ports {ports} differ from the expected "
                           f"{sorted(want)}")
    conn = dict(POWER_NET, **pinnet)
    return name, tuple((p, conn[p]) for p in ports)


def ours(cell: Cell, netlist: Path) -> Dut:
    """One of our cells, from its extracted netlist."""
    if not cell.outputs:
        raise CompareError(f"{cell.name} has no outputs: nothing to compare")
    ports = ports_of(netlist, cell.name)
    pins = {p: net(p) for p in cell.inputs + cell.outputs}
    inst = _connect(ports, cell.name, pins)
    return Dut(cell.name, (Path(netlist),), (inst,), tuple(cell.inputs), tuple(cell.outputs),
               dict(cell.functions), tuple(cell.pairs), (cell.name,))


UNEXTRACTED = " (kit SPICE netlist, un-extracted)"


def kit(kc, netlist: Path, label: str = None) -> Dut:
    """A kit cell (kitlib.KitCell), from its extracted netlist (or, with a label of its own,
    from the kit's un-extracted netlist file, which holds every cell)."""
    ports = ports_of(netlist, kc.name)
    inst = _connect(ports, kc.name, {p: net(p) for p in kc.inputs + kc.outputs})
    return Dut(label or kc.name, (Path(netlist),), (inst,), kc.inputs, kc.outputs,
               dict(kc.functions), (), (kc.name,))


def kit_unextracted(kc, spice_file: Path) -> Dut:
    """A kit cell from the kit's own SPICE netlist (no parasitics); label <name> + UNEXTRACTED."""
    return kit(kc, spice_file, kc.name + UNEXTRACTED)


def complement_name(out: str) -> str:
    return f"{out}_N"


def kit_pair(kc, netlist: Path, inv, inv_netlist: Path) -> Dut:
    """A kit cell with one output whose output drives a kit inverter `inv` (kitlib.KitCell):
    outputs <X> and <X>_N, both loaded, as a DCVS cell makes both."""
    if len(kc.outputs) != 1 or len(inv.inputs) != 1 or len(inv.outputs) != 1:
        raise CompareError(f"{kc.name} + {inv.name}: a pair needs one output and a one-input inverter")
    out = kc.outputs[0]
    comp = complement_name(out)
    d = kit(kc, netlist)
    iports = ports_of(inv_netlist, inv.name)
    iinst = _connect(iports, inv.name, {inv.inputs[0]: net(out), inv.outputs[0]: net(comp)})
    files = (Path(netlist),) + ((Path(inv_netlist),) if Path(inv_netlist) != Path(netlist) else ())
    return Dut(f"{kc.name} + {inv.name}", files, d.instances + (iinst,), kc.inputs,
               (out, comp), {out: kc.functions[out], comp: f"!({kc.functions[out]})"}, (),
               (kc.name, inv.name))


_DEVICE = re.compile(r"^X\S*\s.*?\b(sky130_fd_pr__\w+)\b.*?\bw=([0-9.eE+-]+)", re.I)


def devices(netlists) -> dict:
    """{device model: (count, total W in um)} over the X cards of the netlist files."""
    out = {}
    for p in netlists:
        for line in Path(p).read_text().splitlines():
            m = _DEVICE.match(line.strip())
            if m:
                n, w = out.get(m.group(1), (0, 0.0))
                out[m.group(1)] = (n + 1, w + float(m.group(2)))
    if not out:
        raise CompareError(f"no devices in {', '.join(str(p) for p in netlists)}")
    return out

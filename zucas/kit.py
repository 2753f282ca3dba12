"""Where the process kit is: $PDK_ROOT/sky130A, the only kit this project uses."""
import os
from pathlib import Path

KIT = "sky130A"


def pdk_root(error=RuntimeError) -> Path:
    """$PDK_ROOT, refused (raising `error`) unless it holds the sky130A kit."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise error("PDK_ROOT is not set")
    if not (Path(root) / KIT).is_dir():
        raise error(f"no {KIT} kit under PDK_ROOT ({root})")
    return Path(root)


def model_lib(error=RuntimeError) -> Path:
    """The kit's combined ngspice model library (sections tt, ss, ff, sf, fs)."""
    p = pdk_root(error) / KIT / "libs.tech" / "combined" / "sky130.lib.spice"
    if not p.is_file():
        raise error(f"missing model library {p}")
    return p

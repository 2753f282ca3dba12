"""Minimal LEF reader for the block flow: SITE and MACRO sizes, classes and pins."""
import re
from pathlib import Path


class LefError(Exception):
    pass


def read(paths) -> dict:
    """{'sites': {name: (w, h, class)}, 'macros': {name: {'size', 'class', 'pins', 'site'}}}"""
    sites, macros = {}, {}
    for path in paths:
        text = Path(path).read_text()
        for m in re.finditer(r"^\s*SITE\s+(\S+)\s*\n(.*?)^\s*END\s+\1\b", text, re.M | re.S):
            body = m.group(2)
            size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", body)
            cls = re.search(r"CLASS\s+(\w+)", body)
            if not size or not cls:
                raise LefError(f"{path}: SITE {m.group(1)} without SIZE or CLASS")
            sites[m.group(1)] = (float(size.group(1)), float(size.group(2)), cls.group(1))
        for m in re.finditer(r"^\s*MACRO\s+(\S+)\s*\n(.*?)^\s*END\s+\1\b", text, re.M | re.S):
            name, body = m.group(1), m.group(2)
            size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", body, re.M)
            cls = re.search(r"^\s*CLASS\s+([^;]+);", body, re.M)
            site = re.search(r"^\s*SITE\s+(\S+)\s*;", body, re.M)
            if not size or not cls:
                raise LefError(f"{path}: MACRO {name} without SIZE or CLASS")
            pins = {}
            for p in re.finditer(r"^\s*PIN\s+(\S+)\s*\n(.*?)^\s*END\s+\1\b", body, re.M | re.S):
                d = re.search(r"DIRECTION\s+(\w+)", p.group(2))
                u = re.search(r"USE\s+(\w+)", p.group(2))
                pins[p.group(1)] = {"direction": d.group(1) if d else None,
                                    "use": u.group(1) if u else None}
            if name in macros:
                raise LefError(f"MACRO {name} defined twice")
            macros[name] = {"size": (float(size.group(1)), float(size.group(2))),
                            "class": " ".join(cls.group(1).split()),
                            "site": site.group(1) if site else None, "pins": pins,
                            "file": str(path)}
    return {"sites": sites, "macros": macros}

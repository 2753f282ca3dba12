"""Released LEF: one LEF per cell (as Magic wrote it) and the library's SITE definition.

    python -m zucas.signoff.lef --from build/lef --out library/lef

Magic's `lef write` does not write a SITE, so zucas12t__site.lef carries it (from
zucas/tech.py TEMPLATE). `compare()` is the LEF gate: regenerated and committed LEF must be
equal byte for byte (Magic's LEF holds no date line, so nothing is stripped).
"""
import argparse
import sys
from pathlib import Path

from zucas.cells import CELLS, LIBRARY
from zucas.signoff.views import SignoffError
from zucas.tech import TEMPLATE

SITE_FILE = f"{LIBRARY}__site.lef"


def site_lef(t=TEMPLATE) -> str:
    return (
        "VERSION 5.7 ;\n"
        'BUSBITCHARS "[]" ;\n'
        'DIVIDERCHAR "/" ;\n'
        f"SITE {t.site_name}\n"
        "  CLASS CORE ;\n"
        "  SYMMETRY Y ;\n"
        f"  SIZE {t.site_w:.2f} BY {t.height:.2f} ;\n"
        f"END {t.site_name}\n"
        "END LIBRARY\n"
    )


def expected_files(cells=CELLS) -> list:
    return [SITE_FILE] + [f"{c.name}.lef" for c in cells]


def check_macro(text: str, name: str, path) -> None:
    """A LEF Magic wrote for `name`: whole (ends with END LIBRARY) and one macro of that name."""
    if f"MACRO {name}\n" not in text or f"END {name}\n" not in text:
        raise SignoffError(f"{path}: no complete MACRO {name}")
    if not text.rstrip().endswith("END LIBRARY"):
        raise SignoffError(f"{path}: does not end with END LIBRARY (truncated?)")


def release(src, out, cells=CELLS) -> list:
    """Copy every cell's LEF from `src` to `out` and write the SITE LEF. Returns the files."""
    src, out = Path(src), Path(out)
    texts = {}
    for c in cells:
        p = src / f"{c.name}.lef"
        if not p.is_file():
            raise SignoffError(f"missing {p} (run zucas.signoff.views first)")
        t = p.read_bytes()
        check_macro(t.decode(errors="replace"), c.name, p)
        texts[f"{c.name}.lef"] = t
    out.mkdir(parents=True, exist_ok=True)
    keep = set(expected_files(cells))
    for old in out.glob(f"{LIBRARY}__*.lef"):     # a cell no longer in the registry
        if old.name not in keep:
            old.unlink()
    (out / SITE_FILE).write_bytes(site_lef().encode())
    for fn, t in texts.items():
        (out / fn).write_bytes(t)
    return [out / f for f in expected_files(cells)]


def compare(committed, regenerated, cells=CELLS) -> list:
    """The LEF gate: differences between two LEF folders (empty list = equal)."""
    committed, regenerated = Path(committed), Path(regenerated)
    diffs = []
    want = set(expected_files(cells))
    for d in (committed, regenerated):
        have = {p.name for p in d.glob("*.lef")} if d.is_dir() else set()
        if have - want:
            diffs.append(f"{d}: unexpected LEF {sorted(have - want)}")
    for fn in sorted(want):
        a, b = committed / fn, regenerated / fn
        if not a.is_file():
            diffs.append(f"missing {a}")
            continue
        if not b.is_file():
            diffs.append(f"missing {b}")
            continue
        ta, tb = a.read_bytes(), b.read_bytes()
        if ta != tb:
            la, lb = ta.decode(errors="replace").splitlines(), tb.decode(errors="replace").splitlines()
            k = next((i for i, (x, y) in enumerate(zip(la, lb)) if x != y), min(len(la), len(lb)))
            diffs.append(f"{fn}: differs from line {k + 1}: committed "
                         f"{la[k] if k < len(la) else '<end>'!r} vs regenerated "
                         f"{lb[k] if k < len(lb) else '<end>'!r}")
    return diffs


def main(argv=None):
    ap = argparse.ArgumentParser(description="release the library's LEF")
    ap.add_argument("--from", dest="src", required=True, help="folder of Magic-written LEF")
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    try:
        files = release(a.src, a.out)
    except SignoffError as e:
        print(f"lef: FAILED: {e}", file=sys.stderr)
        return 1
    print("lef: wrote " + " ".join(str(f) for f in files))
    return 0


if __name__ == "__main__":
    sys.exit(main())

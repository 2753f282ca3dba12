"""Synthesise any DCVS tree netlist (the specification, section 5) into a Magic layout.

    python3 -m zucas.synth NETLIST --out DIR

writes DIR/<subckt>.mag and DIR/<subckt>.spice (the netlist after the merge stage: the LVS
reference for that layout). Bad input or a synthesis failure: one line on stderr, a non-zero
exit status (1 bad input or input checks that could not run, 3 synthesis failure, 4 output
not written), and nothing written.
Both files are written to temporary names first and renamed; a DIR that did not exist is made
under a temporary name and renamed only when both files are in it.
"""
import argparse
import os
import sys
import tempfile

from . import build, contract, s1_parse

EXIT_INPUT, EXIT_SYNTH, EXIT_WRITE = 1, 3, 4


class WriteError(RuntimeError):
    pass


def _one_line(text):
    return " ".join(str(text).split())


def _missing_top(out):
    """The highest ancestor of `out` (or `out` itself) that does not exist, else None."""
    top = None
    p = os.path.abspath(out)
    while not os.path.exists(p):
        top = p
        parent = os.path.dirname(p)
        if parent == p:
            break
        p = parent
    return top


def _umask():
    m = os.umask(0)
    os.umask(m)
    return m


def write_outputs(out, files):
    """Write {file name: text} into folder `out`, all or nothing."""
    out = os.path.abspath(out)
    mask = _umask()        # temporary files and folders are private: give them the usual modes
    if os.path.exists(out) and not os.path.isdir(out):
        raise WriteError(f"{out} exists and is not a folder")
    top = _missing_top(out)
    if top is not None:
        # build the missing part of the path under a temporary name, then rename it into place
        tmp = tempfile.mkdtemp(prefix=f".{os.path.basename(top)}.", dir=os.path.dirname(top))
        try:
            os.chmod(tmp, 0o777 & ~mask)
            inner = os.path.join(tmp, os.path.relpath(out, top))
            os.makedirs(inner, exist_ok=True)
            for name, text in files.items():
                with open(os.path.join(inner, name), "w") as f:
                    f.write(text)
            os.rename(tmp, top)
        except BaseException:
            _rmtree(tmp)
            raise
        return
    temps, done, old = {}, [], {}
    try:
        for name, text in files.items():
            fd, t = tempfile.mkstemp(prefix=f".{name}.", suffix=".tmp", dir=out)
            temps[name] = t
            with os.fdopen(fd, "w") as f:
                f.write(text)
            os.chmod(t, 0o666 & ~mask)
        for name in files:
            final = os.path.join(out, name)
            if os.path.isfile(final):
                with open(final, "rb") as f:
                    old[name] = f.read()
            os.replace(temps[name], final)
            del temps[name]
            done.append(name)
    except BaseException:
        for t in temps.values():
            _unlink(t)
        for name in done:               # put back what was there before
            final = os.path.join(out, name)
            if name in old:
                with open(final, "wb") as f:
                    f.write(old[name])
            else:
                _unlink(final)
        raise


def _unlink(p):
    try:
        os.unlink(p)
    except FileNotFoundError:
        pass


def _rmtree(p):
    for root, dirs, names in os.walk(p, topdown=False):
        for n in names:
            _unlink(os.path.join(root, n))
        for d in dirs:
            os.rmdir(os.path.join(root, d))
    os.rmdir(p)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m zucas.synth",
                                 description="Synthesise a DCVS tree netlist into DIR/<subckt>.mag "
                                             "and DIR/<subckt>.spice (the merged netlist).")
    ap.add_argument("netlist")
    ap.add_argument("--out", required=True, metavar="DIR")
    a = ap.parse_args(argv)
    if os.path.exists(a.out) and not os.path.isdir(a.out):
        print(f"{a.out}: output path exists and is not a folder", file=sys.stderr)
        return EXIT_WRITE
    try:
        cell, netlist = contract.read_dcvs(a.netlist)
    except contract.InputError as e:
        print(str(e), file=sys.stderr)
        return EXIT_INPUT
    except Exception as e:           # the checks could not run (e.g. no kit): not a pass
        print(_one_line(f"{a.netlist}: the input checks could not run: "
                        f"{type(e).__name__}: {e}"), file=sys.stderr)
        return EXIT_INPUT
    try:
        syn = build.synthesise(cell, netlist)
    except Exception as e:           # SynthesisError, RouteError, ValueError, MemoryError, ...
        print(_one_line(f"{a.netlist}: synthesis failed for cell {cell.name}: "
                        f"{type(e).__name__}: {e}"), file=sys.stderr)
        return EXIT_SYNTH
    spice = s1_parse.format_netlist(syn.merged, header=(
        f"{cell.name}: the netlist laid out in {cell.name}.mag (after the merge stage), "
        "the LVS reference for that layout.",
        f"Written by python3 -m zucas.synth from {os.path.basename(a.netlist)}; "
        f"X = {cell.functions['X']}."))
    files = {f"{cell.name}.mag": syn.mag_text, f"{cell.name}.spice": spice}
    try:
        write_outputs(a.out, files)
    except (OSError, WriteError) as e:
        print(_one_line(f"{a.netlist}: cell {cell.name}: output not written to {a.out}: {e}"),
              file=sys.stderr)
        return EXIT_WRITE
    print(f"wrote {os.path.join(a.out, cell.name)}.mag and .spice: {len(syn.merged.devices)} "
          f"devices after merging, {syn.breaks} diffusion breaks, {syn.width_sites} sites wide")
    return 0


if __name__ == "__main__":
    sys.exit(main())

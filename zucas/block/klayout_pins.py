"""KLayout script (klayout -zz -r): copy the top cell's pin shapes (datatype 16) to the
drawing datatype (20) on the given layers. -rd in_gds out_gds top layers=67,68,..."""
import pya  # noqa: F401  (KLayout's module; this file runs only inside KLayout)

ly = pya.Layout()
ly.read(in_gds)  # noqa: F821 - set by klayout -rd
tops = [c for c in ly.top_cells()]
if len(tops) != 1 or tops[0].name != top:  # noqa: F821
    raise SystemExit(f"expected one top cell {top}, found {[c.name for c in tops]}")  # noqa: F821
cell = tops[0]
n = 0
for num in (int(x) for x in layers.split(",")):  # noqa: F821
    src = ly.find_layer(num, 16)
    if src is None:
        continue
    dst = ly.layer(num, 20)
    for shape in cell.shapes(src).each():
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            cell.shapes(dst).insert(shape)
            n += 1
ly.write(out_gds)  # noqa: F821
print(f"copied {n} pin shapes")
print("ZUCAS_PINS_DONE")

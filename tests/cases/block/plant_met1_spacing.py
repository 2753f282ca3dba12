# DELIBERATE TEST BUG: plants one met1 spacing error (0.135 um, rule m1.2 = 0.14 um) in a
# COPY of the merged block GDS. Used only by tests/test_block.py; never by the product.
# KLayout script: klayout -zz -rd in_gds=... -rd out_gds=... [-rd gap=0.14] -r plant_met1_spacing.py
# Two 0.5 x 0.5 um met1 squares `gap` um apart (default 0.135), in the first 2 x 2 um window
# (scanning the top cell's bounding box) that holds no met1, li1 or met2 at all.
import pya

ly = pya.Layout()
ly.read(in_gds)  # noqa: F821
top = ly.top_cell()
dbu = ly.dbu
busy = pya.Region()
for layer in (67, 68, 69):
    for dt in (20, 16):
        li = ly.find_layer(layer, dt)
        if li is not None:
            busy += pya.Region(top.begin_shapes_rec(li))
bb = top.bbox()
step = int(round(0.5 / dbu))
win = int(round(2.0 / dbu))
spot = None
y = bb.bottom + step
while spot is None and y + win < bb.top:
    x = bb.left + step
    while x + win < bb.right:
        if busy.interacting(pya.Region(pya.Box(x, y, x + win, y + win))).is_empty():
            spot = (x, y)
            break
        x += step
    y += step
if spot is None:
    raise SystemExit("no free 2 x 2 um window for the planted error")
x, y = spot
m1 = ly.layer(68, 20)
a = int(round(0.5 / dbu))
try:
    gap_um = float(gap)  # noqa: F821 - optional -rd gap=...
except NameError:
    gap_um = 0.135
gap = int(round(gap_um / dbu))
x0, y0 = x + int(round(0.75 / dbu)), y + int(round(0.75 / dbu))
top.shapes(m1).insert(pya.Box(x0 - a, y0, x0, y0 + a))
top.shapes(m1).insert(pya.Box(x0 + gap, y0, x0 + gap + a, y0 + a))
ly.write(out_gds)  # noqa: F821
print(f"ZUCAS_PLANTED met1 gap {gap_um} at ({x0 * dbu:.3f}, {y0 * dbu:.3f})")

"""Area of a union of axis-parallel rectangles (x0, y0, x1, y1), in the rectangles' own units:
a sweep over the x edges, the covered y length summed over each strip."""


def union_area(rects):
    xs = sorted({v for r in rects for v in (r[0], r[2])})
    area = 0
    for xa, xb in zip(xs, xs[1:]):
        spans = sorted((r[1], r[3]) for r in rects if r[0] <= xa and r[2] >= xb)
        cov, cur = 0, None
        for a, b in spans:
            if cur is None or a > cur[1]:
                if cur:
                    cov += cur[1] - cur[0]
                cur = [a, b]
            else:
                cur[1] = max(cur[1], b)
        if cur:
            cov += cur[1] - cur[0]
        area += cov * (xb - xa)
    return area

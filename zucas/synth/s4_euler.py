"""Stage 4: order each row's diffusion by Euler trails so that diffusion breaks are fewest.

A row is a multigraph: nets are vertices, devices are edges. A connected component with 2k
odd-degree vertices (k >= 1) needs exactly k trails, one with none needs one, so the least
number of breaks is (sum over components of max(1, k)) - 1; `order_row` reaches it by
pairing the odd vertices through a virtual vertex and cutting an Euler circuit there.
`exhaustive_breaks` finds the least number by search over every device order and
orientation (dynamic programming over subsets), for the acceptance test.
"""
import random

import networkx as nx

VIRTUAL = "\0virtual"


def _row_graph(devices):
    g = nx.MultiGraph()
    for d in devices:
        g.add_edge(d.d, d.s, key=d.name, dev=d)
    return g


def order_row(devices, prefer_end=("VGND", "VPWR"), keep_order=False):
    """Return a list of trails; each trail is [net0, dev0, net1, dev1, ..., netk].
    Devices are taken in name order unless keep_order (then in the order given)."""
    if not keep_order:
        devices = sorted(devices, key=lambda d: d.name)
    g = _row_graph(devices)
    trails = []
    for comp in sorted(nx.connected_components(g), key=lambda c: sorted(c)):
        sub = nx.MultiGraph(g.subgraph(comp))
        odd = sorted(n for n in sub.nodes if sub.degree(n) % 2)
        if odd:
            for i, n in enumerate(odd):
                sub.add_edge(VIRTUAL, n, key=f"\0v{i}", dev=None)
            start = VIRTUAL
        else:
            ends = [n for n in prefer_end if n in sub.nodes]
            start = ends[0] if ends else sorted(sub.nodes)[0]
        cur = [start] if start != VIRTUAL else []
        for u, v, k in nx.eulerian_circuit(sub, source=start, keys=True):
            dev = sub.edges[u, v, k]["dev"]
            if dev is None:
                if len(cur) > 1:
                    trails.append(cur)
                cur = [] if v == VIRTUAL else [v]
            else:
                if not cur:
                    cur = [u]
                cur += [dev, v]
        if len(cur) > 1:
            trails.append(cur)
    return [_orient(t, prefer_end) for t in trails]


def orders(devices, limit=8, tries=12, seed=1):
    """Up to `limit` distinct trail sets with the least number of breaks: the name-ordered
    one first, then those from `tries` device orders drawn with a fixed seed."""
    devices = list(devices)
    first = order_row(devices)
    least = breaks(first)
    out, seen = [first], {_key(first)}
    rng = random.Random(seed)
    for _ in range(tries):
        if len(out) >= limit:
            break
        devs = sorted(devices, key=lambda d: d.name)
        rng.shuffle(devs)
        trails = order_row(devs, keep_order=True)
        k = _key(trails)
        if breaks(trails) == least and k not in seen:
            seen.add(k)
            out.append(trails)
    return out


def _key(trails):
    return tuple(tuple(x if isinstance(x, str) else x.name for x in t) for t in trails)


def _orient(trail, prefer_end):
    """Put a rail at the left end where that is possible (it needs no routing track)."""
    if trail[0] not in prefer_end and trail[-1] in prefer_end:
        return trail[::-1]
    return trail


def breaks(trails):
    return max(0, len(trails) - 1)


def exhaustive_breaks(devices):
    """Least diffusion breaks over every order and orientation of the devices."""
    devs = list(devices)
    n = len(devs)
    if n == 0:
        return 0
    full = (1 << n) - 1
    INF = 10 ** 9
    # best[mask][net] = least trails used to place the devices in mask, ending at net
    best = [dict() for _ in range(1 << n)]
    for i, d in enumerate(devs):
        for a, b in ((d.d, d.s), (d.s, d.d)):
            m = 1 << i
            best[m][b] = min(best[m].get(b, INF), 1)
    for mask in range(1, full + 1):
        for net, cost in list(best[mask].items()):
            for i, d in enumerate(devs):
                if mask & (1 << i):
                    continue
                for a, b in ((d.d, d.s), (d.s, d.d)):
                    c = cost + (0 if a == net else 1)
                    m2 = mask | (1 << i)
                    if c < best[m2].get(b, INF):
                        best[m2][b] = c
    return min(best[full].values()) - 1

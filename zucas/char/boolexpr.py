"""Liberty Boolean functions (`!`, `&`, `|`, `^`, parentheses, pin names): parse, evaluate,
and print as Verilog. Precedence as Liberty: ! > & > ^ > |."""
import re

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|(.))")


class ExprError(ValueError):
    pass


def _tokens(text):
    out = []
    for m in _TOKEN.finditer(text):
        if m.group(1):
            out.append(("id", m.group(1)))
        elif m.group(2) is not None and not m.group(2).isspace():
            if m.group(2) not in "!&|^()":
                raise ExprError(f"unexpected {m.group(2)!r} in {text!r}")
            out.append(("op", m.group(2)))
    return out


def parse(text):
    """Return a tree: ("id", name) | ("not", t) | ("and"|"or"|"xor", a, b)."""
    toks = _tokens(text)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else (None, None)

    def take(op=None):
        nonlocal pos
        t = peek()
        if op is not None and t != ("op", op):
            raise ExprError(f"expected {op!r} in {text!r}")
        pos += 1
        return t

    def prim():
        t = peek()
        if t == ("op", "!"):
            take()
            return ("not", prim())
        if t == ("op", "("):
            take()
            e = p_or()
            take(")")
            return e
        if t[0] == "id":
            take()
            return ("id", t[1])
        raise ExprError(f"bad expression {text!r}")

    def binary(sub, op, name):
        def f():
            e = sub()
            while peek() == ("op", op):
                take()
                e = (name, e, sub())
            return e
        return f

    p_and = binary(prim, "&", "and")
    p_xor = binary(p_and, "^", "xor")
    p_or = binary(p_xor, "|", "or")
    e = p_or()
    if pos != len(toks):
        raise ExprError(f"trailing text in {text!r}")
    return e


def names(tree):
    if tree[0] == "id":
        return {tree[1]}
    return set().union(*(names(t) for t in tree[1:]))


def evaluate(tree, env):
    """env: pin -> 0/1. Returns 0/1."""
    k = tree[0]
    if k == "id":
        v = env[tree[1]]
        if v not in (0, 1):
            raise ExprError(f"{tree[1]} = {v!r} is not 0/1")
        return v
    if k == "not":
        return 1 - evaluate(tree[1], env)
    a, b = evaluate(tree[1], env), evaluate(tree[2], env)
    return {"and": a & b, "or": a | b, "xor": a ^ b}[k]


def to_verilog(tree):
    k = tree[0]
    if k == "id":
        return tree[1]
    if k == "not":
        return f"~{to_verilog(tree[1])}"
    op = {"and": "&", "or": "|", "xor": "^"}[k]
    return f"({to_verilog(tree[1])} {op} {to_verilog(tree[2])})"

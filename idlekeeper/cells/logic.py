"""Liberty-syntax boolean functions ("!(A&B)", "(A0&!S)|(A1&S)", "A^B"):
evaluation and the sensitizing assignments of each input (for the timing
arcs of static cells).  Precedence as in Liberty: ! then ^ then & then |."""
import itertools
import re

TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[01]|[!&|^()])")


def _tokens(expr):
    pos, out = 0, []
    expr = expr.rstrip()
    while pos < len(expr):
        m = TOKEN.match(expr, pos)
        if not m:
            raise ValueError(f"function: cannot read {expr!r} at {pos}")
        out.append(m[1])
        pos = m.end()
    return out


def evaluate(expr, values):
    """Value (0/1) of `expr` with {pin: 0/1}."""
    toks = _tokens(expr)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def atom():
        t = take()
        if t == "!":
            return 1 - atom()
        if t == "(":
            v = orx()
            if take() != ")":
                raise ValueError(f"function: unbalanced {expr!r}")
            return v
        if t in ("0", "1"):
            return int(t)
        return int(values[t])

    def binary(sub, op, f):
        def parse():
            v = sub()
            while peek() == op:
                take()
                v = f(v, sub())
            return v
        return parse

    xor = binary(atom, "^", lambda a, b: a ^ b)
    andx = binary(xor, "&", lambda a, b: a & b)
    orx = binary(andx, "|", lambda a, b: a | b)
    v = orx()
    if pos != len(toks):
        raise ValueError(f"function: trailing text in {expr!r}")
    return v


def arcs(expr, inputs, pin):
    """{'positive_unate' | 'negative_unate': [side assignment, ...]}: the
    assignments of the other inputs under which `pin` switches the output,
    grouped by the sense of the switch."""
    others = [p for p in inputs if p != pin]
    out = {}
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        lo, hi = evaluate(expr, {**side, pin: 0}), evaluate(expr, {**side, pin: 1})
        if lo != hi:
            out.setdefault("positive_unate" if hi else "negative_unate", []).append(side)
    return out

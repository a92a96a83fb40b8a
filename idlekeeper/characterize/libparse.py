"""A small Liberty reader (groups, attributes, complex attributes), enough to
read tables back for checks."""
import re

TOKEN = re.compile(r'\s*(?:(\\\n)|("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+))')


def _tokens(text):
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    for m in TOKEN.finditer(text):
        if m[1]:
            continue
        yield m[2] or m[3] or m[4]


class Group:
    def __init__(self, kind, args):
        self.kind, self.args, self.attrs, self.groups = kind, args, {}, []

    def find(self, kind, arg=None):
        return [g for g in self.groups if g.kind == kind and (arg is None or (g.args and g.args[0] == arg))]

    def __repr__(self):
        return f"{self.kind}({', '.join(self.args)})"


def parse(text):
    toks = list(_tokens(text))
    pos = 0

    def group(kind):
        nonlocal pos
        assert toks[pos] == "("
        pos += 1
        args = []
        while toks[pos] != ")":
            if toks[pos] != ",":
                args.append(toks[pos].strip('"'))
            pos += 1
        pos += 1
        return args

    def body(g):
        nonlocal pos
        while toks[pos] != "}":
            name = toks[pos]
            pos += 1
            if toks[pos] == ":":
                pos += 1
                g.attrs[name] = toks[pos].strip('"')
                pos += 1
                if toks[pos] == ";":
                    pos += 1
            elif toks[pos] == "(":
                args = group(name)
                if toks[pos] == "{":
                    pos += 1
                    child = Group(name, args)
                    body(child)
                    g.groups.append(child)
                else:
                    g.attrs[name] = args
                    if toks[pos] == ";":
                        pos += 1
            else:
                raise ValueError(f"liberty: unexpected token {toks[pos]!r} after {name!r}")
        pos += 1

    name = toks[pos]
    pos += 1
    args = group(name)
    assert toks[pos] == "{"
    pos += 1
    top = Group(name, args)
    body(top)
    return top


def table(g):
    """(index_1, index_2, values) of a table group, as floats."""
    vals = [[float(x) for x in row.split(",")] for row in g.attrs["values"]]
    i2 = [float(x) for x in g.attrs["index_2"][0].split(",")] if "index_2" in g.attrs else None
    return i2, vals

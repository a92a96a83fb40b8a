"""Check a cell's shapes against the rule table before anything is written."""
from ..tech.rules import RULES
from .region import DBU, derived, regions


def _um(v):
    return round(v / DBU)


def check_cell(cell, rules=RULES):
    """Return a list of (rule id, description, (x um, y um)) violations; empty means clean."""
    d = derived(regions(cell))
    bad = []

    def report(rule, where, what):
        for item in where:
            b = item.bbox()
            bad.append((rule.rid, what, (b.left * DBU, b.bottom * DBU)))

    for rule in rules:
        v = _um(rule.value)
        if rule.kind == "width":
            report(rule, d[rule.layers[0]].width_check(v).each(), f"{rule.layers[0]} width < {rule.value}")
        elif rule.kind == "space":
            report(rule, d[rule.layers[0]].space_check(v).each(), f"{rule.layers[0]} space < {rule.value}")
        elif rule.kind == "area":
            small = [p for p in d[rule.layers[0]].each_merged() if p.area() * DBU * DBU < rule.value - 1e-9]
            report(rule, small, f"{rule.layers[0]} area < {rule.value}")
        elif rule.kind == "enclose":
            outer, inner = d[rule.layers[0]], d[rule.layers[1]]
            report(rule, (inner - outer).each(), f"{rule.layers[1]} outside {rule.layers[0]}")
            if v > 0:
                report(rule, outer.enclosing_check(inner, v).each(),
                       f"{rule.layers[0]} encloses {rule.layers[1]} by < {rule.value}")
        elif rule.kind == "separate":
            a, b = d[rule.layers[0]], d[rule.layers[1]]
            report(rule, (a & b).each(), f"{rule.layers[0]} overlaps {rule.layers[1]}")
            if v > 0:
                report(rule, a.separation_check(b, v).each(),
                       f"{rule.layers[0]} to {rule.layers[1]} < {rule.value}")
    return bad


class RuleError(Exception):
    pass


def assert_clean(cell):
    bad = check_cell(cell)
    if bad:
        lines = "\n".join(f"  {rid}: {what} at {xy[0]:.3f},{xy[1]:.3f}" for rid, what, xy in bad[:20])
        raise RuleError(f"cell {cell.name}: {len(bad)} rule violation(s)\n{lines}")

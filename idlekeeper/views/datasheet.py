"""One-page datasheet (Markdown) per cell from what the build knows."""
from collections import Counter


def datasheet(built, results=None):
    cell, fam, circ = built.layout, built.family, built.circuit
    w, h = cell.width / 1000, cell.height / 1000
    lines = [f"# {cell.name}", "",
             f"Family {fam.name}, drive {built.drive}" + (f", fan-in {built.fanin}" if built.fanin else "") + f". Size {w:.2f} x {h:.2f} um = {w * h:.2f} um2 "
             f"({round(w / 0.46)} sites of the 16-track row).", ""]
    if built.function:
        lines += ["## Function", ""] + [f"- `{o} = {e}`" for o, e in built.function.items()] + [""]
    lines += ["## Pins", "", "| pin | direction | layer |", "|---|---|---|"]
    for n in cell.pin_names:
        p = cell.pin(n)[0]
        lines.append(f"| {n} | {p.direction} | {p.layer} |")
    lines += ["", "## Devices (from the sizing code)", "", "| model | W (um) | L (um) | count |", "|---|---|---|---|"]
    for (m, wd, l), n in sorted(Counter((d.model, d.w, d.l) for d in circ.devices).items()):
        lines.append(f"| {m} | {wd:.2f} | {l:.2f} | {n} |")
    if results:
        lines += ["", "## Sign-off (this build)", ""] + [f"- {k}: {v}" for k, v in results.items()]
    return "\n".join(lines) + "\n"

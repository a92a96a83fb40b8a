"""CDL/SPICE netlist of a hand-written topology (X cards, kit model names, W/L in um)."""


def fmt(v):
    return f"{v:.3f}".rstrip("0").rstrip(".")


def subckt(circ):
    lines = [f".subckt {circ.name} {' '.join(circ.ports)}"]
    for d in circ.devices:
        lines.append(f"X{d.name} {d.d} {d.g} {d.s} {d.b} {d.model} w={fmt(d.w)} l={fmt(d.l)}")
    lines.append(f".ends {circ.name}")
    return "\n".join(lines) + "\n"


def write_cdl(circuits, path, title="idle-keeper cells"):
    import os
    tmp = f"{path}.{os.getpid()}.part"
    with open(tmp, "w") as f:
        f.write(f"* {title}\n")
        for c in circuits:
            f.write("\n" + subckt(c))
    os.replace(tmp, path)

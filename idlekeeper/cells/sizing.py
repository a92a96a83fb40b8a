"""Sizing: device widths and finger counts from a drive strength.

Both the schematic (cells/topology.py) and the layout (layout/static.py) take
their sizes from here; neither reads the other.
"""
import math
from dataclasses import dataclass

from ..tech.rules import W_MIN
from ..template.row import STATIC_N_W_MAX, STATIC_P_W_MAX

NMOS = "sky130_fd_pr__nfet_01v8"
PMOS = "sky130_fd_pr__pfet_01v8_hvt"
NMOS_LVT = "sky130_fd_pr__nfet_01v8_lvt"
L = 0.15

UNIT_WN = 0.65   # x1 inverter, as the kit's inv_1
UNIT_WP = 1.00
MAX_DRIVE = 24   # beyond this a cell belongs in a different template


@dataclass(frozen=True)
class Stage:
    """One static CMOS stage: nf fingers of (wn, wp) per finger, all gates shared."""
    nf: int
    wn: float
    wp: float


def _per_finger(total, nf):
    return max(W_MIN, math.ceil(total / nf * 100 - 1e-9) / 100)


def check_drive(drive):
    if not isinstance(drive, int) or isinstance(drive, bool) or drive < 1 or drive > MAX_DRIVE:
        raise ValueError(f"drive: must be an integer 1..{MAX_DRIVE}, got {drive!r}")


def _stage(wn, wp):
    """Total widths split into the fewest fingers that fit the static rows
    (single tall fingers up to STATIC_N_W_MAX / STATIC_P_W_MAX, docs/template.md)."""
    nf = max(math.ceil(wn / STATIC_N_W_MAX - 1e-9), math.ceil(wp / STATIC_P_W_MAX - 1e-9))
    return Stage(nf, _per_finger(wn, nf), _per_finger(wp, nf))


def inverter_stage(drive):
    check_drive(drive)
    return _stage(UNIT_WN * drive, UNIT_WP * drive)


def buffer_stages(drive):
    """Two stages, the first about a third of the second (fan-out ~3)."""
    check_drive(drive)
    return (inverter_stage(max(1, round(drive / 3))), inverter_stage(drive))


# Clock buffers: rise = fall at clock-tree input slews (tests/test_liberty.py).
# The hvt PMOS needs about 3.4x the NMOS width (a schematic sweep at tt, 10 fF:
# wp/wn 3.0 gives fall 39 ps / rise 46 ps).  Skewing the first stage further
# (4.5x) balanced slow input edges but unbalanced fast ones by 20%: not kept.
CLK_WN, CLK_WP = 0.50, 1.70


def clock_stage(units):
    return _stage(CLK_WN * units, CLK_WP * units)


def clkbuf_stages(drive):
    """Two balanced stages, the first a quarter of the second (fan-out 4)."""
    check_drive(drive)
    return (clock_stage(max(1, round(drive / 4))), clock_stage(drive))


DLY_STAGES = 7   # minimum inverters before the output stage (an even chain in all); 5 left the
                 # routed block's CLKD 25 ps early at an HS root once the tables came from R+C netlists


def dlyclk_stages(drive):
    """CLKD from CLK: DLY_STAGES minimum inverters (0.42 / 0.42, slow by
    design) and an output inverter of the drive; docs/domino.md states the delay."""
    check_drive(drive)
    return tuple(Stage(1, W_MIN, W_MIN) for _ in range(DLY_STAGES)) + (inverter_stage(drive),)


def tie_stage(high):
    """One finger: the diode-connected device at the minimum, the output device
    (PMOS of TIEHI, NMOS of TIELO) as tall as the row allows, at no cost in width."""
    if high:
        return Stage(1, W_MIN, STATIC_P_W_MAX)
    return Stage(1, STATIC_N_W_MAX, W_MIN)


# Static gates (NAND2, NOR2, AOI21, OAI21; XOR2, XNOR2, MUX2 are built from
# them): every path from the output to a rail has the drive of INV xd, so a
# device in a series stack of n is n times the inverter's device.  All gate
# lines of a stage share one NMOS and one PMOS finger height (no width step
# inside a diffusion island, docs/template.md "Static gates"), so a parallel
# device beside a stack (AOI21's B1 NMOS, OAI21's B1 PMOS) is drawn as tall as
# the stack's devices: twice what its drive needs.
GATE_STACKS = {   # family: (NMOS devices in the longest series path, PMOS likewise)
    "NAND2": (2, 1), "NOR2": (1, 2), "AOI21": (2, 2), "OAI21": (2, 2),
}


def gate_size(family, drive):
    """Per-finger widths (a Stage: nf fingers per device, every gate line one
    finger) of a NAND2/NOR2/AOI21/OAI21 of this drive."""
    check_drive(drive)
    sn, sp = GATE_STACKS[family]
    return _stage(UNIT_WN * drive * sn, UNIT_WP * drive * sp)


def xor_sizes(family, drive):
    """XOR2 / XNOR2: at x1 two stages, a x1 NOR2 (XNOR2: NAND2) of A and B and
    the x1 AOI21 (OAI21) of A, B and its output, which drives the pin; at x2
    the other function's two stages and an INV x2 after them.  Returns
    (core family, (first, second[, inverter]))."""
    check_drive(drive)
    if drive not in (1, 2):
        raise ValueError(f"drive: {family} is drawn at drive 1 and 2, got {drive}")
    core = family if drive == 1 else {"XOR2": "XNOR2", "XNOR2": "XOR2"}[family]
    first, second = ("NOR2", "AOI21") if core == "XOR2" else ("NAND2", "OAI21")
    sz = (gate_size(first, 1), gate_size(second, 1))
    return core, sz + ((inverter_stage(drive),) if drive == 2 else ())


def mux_sizes(drive):
    """MUX2: S inverter x1, the AOI22 with the devices of a x1 two-stack
    (NMOS 2 x 0.65, PMOS 2 x 1.00) and the output inverter of the drive."""
    check_drive(drive)
    return inverter_stage(1), _stage(2 * UNIT_WN, 2 * UNIT_WP), inverter_stage(drive)


def latch_sizes(drive):
    """DLXTP: the four inner NAND2 at NAND2 x1 (NMOS 1.30 in series, PMOS
    1.00: the row height is free; with 0.65 / 0.65 Q took 0.8 ns from GATE at
    ss), the output inverter of the drive."""
    check_drive(drive)
    return gate_size("NAND2", 1), inverter_stage(drive)


def flop_sizes(drive):
    """DFRTP: every inner NAND2 and NAND3 with NMOS 1.30 (in series) and PMOS
    1.00 (as the latch), the CLK inverter x1, the output inverter of the drive."""
    check_drive(drive)
    return gate_size("NAND2", 1), inverter_stage(1), inverter_stage(drive)

# Domino OR cells: D1, CD, HS

After Allam, Anis and Elmasry, "High-Speed Dynamic Logic Styles for Scaled-Down CMOS
and MTCMOS Technologies", ISLPED 2000 (`../shared/references/allam2000_hs_domino_mtcmos.txt`).
Topologies are written by hand in `idlekeeper/cells/domino.py` (the LVS reference);
the layout in `idlekeeper/layout/domino.py` takes its widths from the same sizing.

Names: `ik_<family>dom_or<fan-in>_<drive>`, e.g. `ik_hsdom_or8_4`.  Standard set:
fan-in 4, 8, 16 at drive 1, 2, 4, 8; the CLI builds any fan-in 2..32 and drive 1..24
(`python -m idlekeeper build --cell HS --fanin 12 --drive 3`).

## Topologies (nets: `dyn` domino node, `f` D1 foot node, `kg` HS keeper gate)

| device | D1 | CD (D2) | HS | model | size |
|---|---|---|---|---|---|
| pull-down, one per input: dyn -> f/VGND, gate Ai | yes (to f) | yes (to VGND) | yes (to VGND) | nfet_01v8_lvt | 0.84 / 0.15 |
| foot: f -> VGND, gate CLK | yes | - | - | nfet_01v8_lvt | 1.50 / 0.15 |
| precharge: VPWR -> dyn, gate CLK | yes | yes | yes | pfet_01v8_hvt | 0.84 / 0.15 |
| keeper: VPWR -> dyn | gate X | gate X | gate kg | pfet_01v8_hvt | 0.42 / 0.15 (sized below) |
| output inverter dyn -> X | yes | yes | yes | nfet_01v8 / pfet_01v8_hvt | 0.50 / 1.00 um per drive unit, in fingers |
| N1: X -> kg, gate CLKD | - | - | yes | nfet_01v8 | 0.42 / 0.15 (minimum) |
| P1: VPWR -> kg, gate CLKD | - | - | yes | pfet_01v8_hvt | 0.42 / 0.15 (minimum) |

Pins: `A0..A(n-1)`, `CLK`, `CLKD` (HS only), `X`, supplies.  The evaluate path (pull-down,
foot) is lvt; precharge devices are `nfet_01v8`/`pfet_01v8_hvt`.  The template has hvtp
over the whole PMOS half, so every PMOS (including the output pull-up that switches on
evaluate) is `pfet_01v8_hvt`; the output stage is skewed (P twice N) instead.

Clocking as modelled: `CLK` is the cell's own clock (in a clock-delayed chain, the
stage's delayed clock).  CD is footless and has no delayed-clock device to drive, so it
has no `CLKD` pin: its keeper is wired as D1's.  HS uses `CLKD`, a later copy of `CLK`:
while `CLKD` is low P1 holds the keeper off; after it rises N1 passes X to the keeper
gate (the contention-free start of evaluation of the paper).  The simulations use
`CLKD` = `CLK` + 0.25 ns.

`ik_dlyclk_<d>` makes `CLKD` from `CLK`: five minimum inverters (0.42 / 0.42 um, slow on
purpose) and an output inverter of drive d, six stages in all.  CLKD must rise after an
evaluating cell's X has risen, or N1 passes a still-low X to the keeper gate and the
keeper fights the evaluation.  [clkd_cover.md](clkd_cover.md) measures it on extracted
netlists for every DLYCLK drive against every HS OR16 (the slowest evaluate path) at tt,
ss and ff, and tests/test_clkd.py requires CLKD after X in every case; a DLYCLK with two
stages instead of six is caught (CLKD 121 ps, X 288 ps at tt).  The first version had
four stages: it covered ss but not tt (CLKD 253 ps, X 284 ps), because the minimum hvt
PMOS slows more from tt to ss than the evaluate path does.

## Behavioural model

Precharge (`CLK` = 0): `X` = 0.  Evaluate (`CLK` = 1): `X` rises as soon as any input is
1 and holds until the next precharge (the keeper), whatever the inputs do later.
Inputs must rise monotonically during evaluate.  `CLKD` has no logic effect.  The
specify block declares `CLK => X` and `Ai => X`.

## Noise margin and keeper sizing

NM (the paper's definition): the DC input voltage that drops the domino node by 10% of
VDD during evaluate.  Bench (`idlekeeper/verify/noise.py`, on the Magic-extracted
netlist with R and C, probed at the `dyn` label's node): `CLK` (and `CLKD`) at VDD, domino node started high
(`.nodeset`), inputs swept 0..VDD in 5 mV steps; reported for all inputs together
(the figure the sizing must meet) and for `A0` alone.  Corners: tt (25 C, 1.80 V),
ss (100 C, 1.60 V) and the leakage-worst corner `leak`: ff models, 100 C (the hottest
temperature of our corner set), 1.95 V (the highest VDD).

Sizing rule: the smallest keeper with NM >= 10% VDD at `leak`.  Measured: the
minimum device (0.42 / 0.15) already gives 0.42 V (OR16) to 0.52 V (OR4) at `leak`,
more than twice the 0.195 V required, because the lvt pull-down barely conducts below
0.4 V.  (A probe on hand netlists: even a 0.42 / 8 um keeper keeps OR16 at 0.23 V.)
So every keeper is the minimum device; the table in `cells/domino.py` stays empty
until a cell needs more.  The damaged copy for this check is the same OR16 with its
keeper removed: its node falls at 0 V input at `leak`, and the NM test fails.

## Logic after extraction

`idlekeeper/verify/simulate.py`: each vector is one 2 ns cycle: 1 ns precharge (`CLK`
low, inputs low), then `CLK` rises, inputs rise 0.1 ns later, `CLKD` rises 0.25 ns
after `CLK`, inputs fall 0.1 ns before `CLK` falls.  10 fF on `X`.  Checks per vector:
`X` above 0.9 VDD (or below 0.1 VDD) through the whole window from 0.6 ns into
evaluate to the end of evaluate; at the end of precharge `X` below 0.1 VDD and `dyn`
above 0.9 VDD; for HS also `kg` above 0.9 VDD (P1 has turned the keeper off).
Vectors: exhaustive for fan-in up to 8; for 16 all-zero, 16 one-hot, 16 all-but-one
and 64 random (seeded).  Expected values come from running the Verilog model in
iverilog, not from Python.

## Layout

See the module docstring of `layout/domino.py`: pull-down block first (NMOS only, input
contacts staggered on the 2.21 and 2.89 channel tracks so neighbouring gates 0.46 apart
can both be contacted), then the control slots S1 (precharge, D1 foot), S2 (output
inverter), S3 (keeper), S4 (HS N1/P1).  lvt diffusion starts at y = 0.38 so its lvtn
keeps 0.4 um from the lvtn of a flipped row (the abutment array found lvtn.2 at 0.36).
Devices of different widths never share a diffusion column.  The PMOS half above the
pull-down block is empty: packing the control devices there is the obvious area
improvement.

## Asymmetric AND-OR: HS AO21 and AO22

`ik_hsdom_ao21_<d>` (X = A1 & A2 | B1) and `ik_hsdom_ao22_<d>` (X = A1 & A2 | B1 & B2), at
x1, x2, x4: HS cells (CLKD, N1/P1, keeper) whose pull-down is series stacks.  In each
stack the first input (A1, B1) sits next to the domino node and the last (A2, B2) next
to VGND: the input that arrives last belongs on top.  All pull-down devices share one
lvt diffusion and one width, 0.84 um times the tallest stack (1.48 um, the widest lvt
finger the row takes); a stack runs from a VGND column up to a dyn column with a
contact-less column inside it, and the next stack runs back down
(`layout/domino.py:pulldown_plan`).  LVS sees the order: the same layout against a
schematic with A1 and A2 exchanged does not match (tests/test_damaged.py).  Every
input has its own Liberty tables, measured with its stack partner already high; at tt,
x1, slew 0.05 ns, 2 fF, A1 -> X is 77.9 ps, A2 -> X 79.3 ps, B1 -> X 68.1 ps (AO21).
Noise margin "single" for these cells is the first stack's inputs together.  In the
flow block each stack takes one mismatch rail on both its inputs (an AND of a rail
with itself), so the cells OR like their stacks.

## MHS-Domino: tried, not in the library

MHS (the paper's Sec. 5) is HS with the keeper's source on SLEEP_B from an in-cell sleep
signal generator; in standby (CLK high, SLEEP high) the keeper should discharge the
domino node so every output goes high.  Commit e80db60 built it (HS plus a minimum
SSG inverter, keeper source on a met1 strap at y 4.945): OR4/8/16 at x1 and x4 were
clean in Magic and KLayout DRC, matched in LVS, passed every logic vector at tt and ss
and had NM 0.385 V or more at the leakage corner.  The standby check failed on every
one of them (extracted OR8 x1, tt): the node stops at 0.92 V and X at 0.02 V.  The
keeper is an hvt PMOS whose n-well sits at VDD; pulling the node down through it stops
about a threshold (raised by the body bias) above SLEEP_B = 0 V.  With the keeper
swapped by hand for `pfet_01v8_lvt` (L 0.35) the node reaches 0.79 V and X only 1.07 V
(1.56 V at W 1.0): as X rises, N1 lifts the keeper gate and turns the keeper off, so X
settles mid-rail, which in standby is worse than not sleeping.  The paper's 0.25 um
process had the margin; here MHS needs another pull-down path in standby (or an output
stage whose threshold sits above 0.9 V), and an lvt PMOS region in the template.  It
was reverted (commit 4f30bb7); the standby bench and test are in e80db60.

# The 16-track template

All numbers below live in one place, `idlekeeper/template/row.py`; the frame every
cell gets is drawn by `idlekeeper/layout/frame.py`.  Picture: two rows (R0 below, MX
above, sharing the VPWR rail) of TAP, INV x2, BUF x1, TIEHI, FILL x2, TAP, rendered
from the GDS by KLayout (`make docs/template.png`):

![two abutted rows](template.png)

| item | value | why |
|---|---|---|
| height | 5.44 um = 16 x 0.34 um tracks | met1 track pitch of the kit (0.34) |
| site | `ik16site`, 0.46 x 5.44 um, `CLASS CORE`, `SYMMETRY Y` | li1/met2 pitch of the kit |
| VGND rail | met1 0.48 um wide centred on y = 0 (y -0.24..0.24), li1 0.17 um under it, mcon every 0.46 um at x = 0.23 + k*0.46 | same width as ORFS sky130 followpins, so the PDN straps the rails |
| VPWR rail | the same, centred on y = 5.44 | |
| nwell | y 2.72 .. 5.63, x -0.19 .. W+0.19 (past the top edge and both sides, so abutting and flipped neighbours merge) | difftap.8, nwell.1 |
| nsdm / psdm / hvtp | nsdm y 0..2.72, psdm and hvtp y 2.72..5.44, exactly the cell width (no overhang, so the TAP's swapped implants never overlap a neighbour's) | nsd/psd.5a, hvtp.4 |
| NMOS rows | diffusion grows up from y = 0.36, finger W <= 1.50 um | |
| PMOS rows | diffusion grows down from y = 5.04, finger W <= 1.90 um | |
| channel | li1 tracks at y = 2.21, 2.55, 2.89; poly contacts only at 2.21 and 2.55 (licon.14 keeps them 0.19 from diffusion); npc band y 2.025..2.735 across the cell | |
| columns | source/drain contacts at x = (c+1)*0.46, gates at x = (c+1)*0.46 + 0.23 | |
| pins | inputs on li1 over the gate contact (x on 0.23 + k*0.46, y on 0.17 + k*0.34 track centres); outputs on met1 over the drain columns (x = k*0.46) and, for tie cells, li1 | reachable from met1 through mcon |
| VPB / VNB | VPB is a pin on nwell (top 0.34 um); VNB a pin on the substrate (122/16 pin + 64/59 label, which is how Magic names the substrate node) | |

## Supplies and row flipping

Every cell has VGND at the bottom and VPWR at the top.  Rows in a block alternate R0
and MX, so a cell in an MX row has VPWR at its bottom, on the rail it shares with the
row below; the rails of neighbouring rows are always the same net.  Because the cell is
exactly one row high, no placement on our rows can put VGND on a VPWR rail: that short
is possible only for a cell two rows high (the kit's `unithddbl` trap noted in
toolchain.md).  The cell LEF has `SYMMETRY X Y` (X is needed for MX rows); the SITE has
`SYMMETRY Y`.  The routed-block check of issue 5 verifies each instance's VGND against
the VSS rail.

## Taps

Cells have no well or substrate contacts of their own.  The TAP cell (`ik_tap_1`, one
site) has a p-tap to VGND and an n-tap to VPWR.  Each tap sits in an island of the
opposite implant that keeps 0.38 um (nsd.1/psd.1) from the row edge, so two TAPs in
neighbouring rows can never meet corner to corner.  Tap distance: at most 14 um centre
to centre (`TAP_DISTANCE`); Magic's LU.2/LU.3 (every diffusion within 15 um of a tap)
then hold with margin, and the sign-off arrays put a TAP every 7 um.

## Stage layout

A static stage is a row of columns S D S D ... with gates between them; all fingers of
a stage share one poly bar in the channel with one contact.  Drains connect N to P in
met1; sources run li1 to the rails.  Consecutive stages share a source column when their
finger widths are equal; otherwise the next stage starts two columns on (a width step
beside a gate would break poly.4 or poly.7).

## Domino cells: the dense plan

![HS OR8 x4](domino_hs_or8_4.png)

Domino cells use the same rails, wells, implants and site, and place their devices
with `idlekeeper/layout/dense.py` instead of the stage columns above: islands of
transistors whose columns sit at free x positions (not on the 0.46 pitch), so devices
of different widths share a column (a width step) and a gap between islands costs 0.56
um, not a whole site.  The numbers, each with its rule:

| item | value | rule |
|---|---|---|
| NMOS diffusion | grows up from y = 0.38 (lvt: its lvtn keeps 0.20 from the row edge) | lvtn.2 across a flipped row |
| PMOS diffusion | grows down from y = 5.04, bottom at least 0.275 above the R track | licon.14 / li.3 |
| column to gate | 0.23; 0.245 on the narrow side of a width step | licon.11; poly.7 + poly.4 |
| wider diffusion past a shared column | 0.095 | poly.7 (0.25 past its gate) |
| island to island | 0.56 between facing end columns | difftap.3 |
| lvt gate to a non-lvt neighbour | 0.565 centre to centre | lvtn.3b (Magic, 0.415 in S/D) |
| first column from the cell edge | 0.28 | half of difftap.3 + 0.145 |
| pad to diffusion | 0.275 centre to edge | licon.14 |
| neighbouring pads | 0.44 apart in y (adjacent gates); 0.48 right over another pad | poly.2 (euclidean), li.3 |
| channel tracks over an OR pull-down | T1 1.475, T2 1.915 (input pins), U 2.395 (CLK, CLKD pins), X bus 2.795 (met1), U2 2.835 (keeper, inverter pads), R 3.275 (li1 route), PMOS from 3.55 | as above |

See docs/domino.md ("Layout: the dense plan") for what sits where.

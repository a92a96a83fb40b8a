# idle-keeper

A Python generator of domino standard cells for SKY130 (sky130A): our own geometry
core, a 16-track 5.44 um template, and every view a block flow needs, signed off with
Magic, the kit's KLayout deck, netgen and ngspice.

On a fresh machine of this kind (tools on PATH, `$PDK_ROOT`/`$PDK=sky130A` set):

```
make lib     # builds every cell and view into build/ (creates .venv with pinned packages)
make test    # rebuilds, runs the whole sign-off (DRC, LVS, extraction, simulation, XOR) and the tests
```

`.ci/run` calls `make test`.  Both use `-j`-free Python parallelism: the sign-off
runs one Magic process per batch of cells, one ngspice process per corner, two KLayout
runs, all at once (`JOBS=$(nproc)` by default).

## What is here

| folder | what |
|---|---|
| `idlekeeper/tech/` | sky130 layer table (GDS numbers and Magic types) and the rule table, each rule with its kit id |
| `idlekeeper/geom/` | our shape model (rectangles, pins, placements), the rule checker, GDS and Magic `.mag` writers |
| `idlekeeper/template/` | the 16-track row: every number of the template ([docs/template.md](docs/template.md)) |
| `idlekeeper/cells/` | hand-written topologies (the LVS reference), sizing, the catalog of families |
| `idlekeeper/layout/` | devices, stages and cells drawn into the template |
| `idlekeeper/views/` | CDL, LEF, Verilog (with specify), datasheet, PNG pictures |
| `idlekeeper/verify/` | Magic, KLayout, netgen, ngspice, iverilog drivers; XOR and LEF checks; test arrays |
| `idlekeeper/characterize/` | ngspice benches, Liberty writer/reader, clock-cost table, datasheets, OR8 chain |
| `idlekeeper/flow/`, `flow/` | OpenROAD-flow-scripts platform for our SITE, the block that uses every cell, its checks ([flow/README.md](flow/README.md)) |
| `tests/` | pytest: sign-off per cell, Liberty, flow, views, damaged copies that must fail |
| `lib/` | committed LEF and Liberty (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95); CI checks they equal the regenerated ones (`make update-lib`) |

One cell from the command line: `.venv/bin/python -m idlekeeper build --cell INV --drive 3 --out /tmp/x`.

## Cells (this state: 64)

- Domino OR, three families x fan-in 4, 8, 16 x drive 1, 2, 4, 8 (any fan-in 2..32 and
  drive 1..24 from the CLI): `ik_d1dom_or<n>_<d>` (footed), `ik_cddom_or<n>_<d>`
  (footless, D2), `ik_hsdom_or<n>_<d>` (HS: keeper gate through minimum N1/P1 on
  `CLKD`).  Topologies, sizing, noise margin and timing choices: [docs/domino.md](docs/domino.md);
  evaluate delay of OR8: [docs/or8_evaluate_delay.md](docs/or8_evaluate_delay.md).
- Asymmetric AND-OR in HS style: `ik_hsdom_ao21_<d>` and `ik_hsdom_ao22_<d>` at x1, x2,
  x4 (A1/B1 next to the domino node, A2/B2 next to VGND; docs/domino.md).  MHS was
  tried and measured not to enter standby in this process (docs/domino.md).
- INV and BUF at x1, x2, x4, x8 (any drive 1..24), TIEHI, TIELO, TAP, FILL at 1, 2,
  4, 8 sites.
- Clock cells: `ik_clkbuf_<d>` at x2, x4, x8, x16 (P/N 3.4: rise and fall within 15% at
  tt for clock-tree input slews up to 0.15 ns, a test), and `ik_dlyclk_<d>` at x1, x2,
  x4, which makes HS's `CLKD` from `CLK` (six stages; measured to rise after every HS
  OR16's X at tt, ss and ff: [docs/clkd_cover.md](docs/clkd_cover.md)).  Static devices `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8_hvt`.

| cell | ours (um x um = um2) | sky130_fd_sc_hd (um2) |
|---|---|---|
| inv x1 | 1.38 x 5.44 = 7.51 | inv_1 1.38 x 2.72 = 3.75 |
| inv x2 | 1.84 x 5.44 = 10.01 | inv_2 1.38 x 2.72 = 3.75 |
| inv x4 | 2.30 x 5.44 = 12.51 | inv_4 2.30 x 2.72 = 6.26 |
| inv x8 | 3.22 x 5.44 = 17.52 | inv_8 4.14 x 2.72 = 11.26 |

Our row is twice as tall as hd's: the static cells pay that height; the domino cells
with wide pull-down networks are what the tall row is for.

## Sign-off (what `make test` checks)

- Magic `drc(full)`: each cell between two TAP cells, and an abutment array in which
  every ordered pair of cells stands side by side (an Eulerian sequence), in R0 and MX
  rows, and again mirrored in Y.
- The kit deck `sky130A_mr.drc` with `feol=1 beol=1 offgrid=1` on the same layouts.
- netgen LVS of Magic's extraction against the hand-written topology (`Circuits match
  uniquely`); TAP and FILL (no devices) get a connectivity check from the extraction.
- ngspice on the Magic-extracted netlist with parasitic C at tt (25 C, 1.80 V) and ss
  (100 C, 1.60 V): every vector of the Verilog model, whose expected outputs come from
  iverilog running the model; output above 0.9 VDD or below 0.1 VDD at the end of a
  2 ns period with 10 fF load.  Ties: the same check on their one vector.  Domino: one
  precharge/evaluate cycle per vector, output held through evaluate, node and output
  restored by precharge (docs/domino.md).
- Domino noise margin at tt, ss and the leakage-worst corner (ff, 100 C, 1.95 V) >= 10%
  VDD; N1/P1 of HS read back from the extraction as exactly 0.42 / 0.15.
- XOR: our GDS against Magic's GDS of our `.mag` (drawn layers; nsdm, psdm, hvtp, lvtn,
  npc and the boundary, which Magic regenerates, are compared after both went through
  Magic); every cell against every sky130_fd_sc_hd cell of the same width.
- LEF pins on their labelled shapes; committed LEF equal to the regenerated LEF.
- Damaged copies that must fail: a spacing cut below li.3, the only contact of a node
  removed, A and X swapped in the CDL, a LEF pin moved off its shape, a shape dropped
  from the `.mag` writing, a kit cell passed off as ours, a wrong expected output, an
  OR16 without keeper (noise margin), an HS OR8 with its keeper-gate link cut (LVS and
  simulation), A1 and A2 of an AO21 swapped (LVS), a Liberty delay halved (arc
  re-simulation), a DLYCLK of two stages (CLKD before X), the data BUF as a clock
  buffer (rise/fall balance), an input arriving just before CLK falls (OpenSTA setup),
  every HS CLKD tied to its CLK net in the routed block (CLK -> CLKD lead), a model
  library copy missing a device (refused).
- Clock cells: CLKD from each DLYCLK rises after every HS OR16's X at tt, ss and ff
  (extracted netlists); in the routed block CLKD leads CLK by at least the cell's
  evaluate time at every HS cell (OpenSTA with SPEF).

## Views and reports

- Liberty per corner in `lib/`, from extracted netlists: [docs/characterization.md](docs/characterization.md).
- Clock cost of every domino cell: [docs/clock_cost.md](docs/clock_cost.md).
- 3-stage OR8 chain, CD vs HS vs kit cells: [docs/or8_chain.md](docs/or8_chain.md).
- Datasheet per cell: `build/cells/<cell>/<cell>.md` with `<cell>.png` (written by
  `make docs/clock_cost.md` after a test run).
- The routed block: `make flow` (or `make test`) leaves `build/flow/block.png` (what a
  user sees: the routed block) and `build/flow/tapped_row.png` (one tapped row), and
  `build/flow/report.json`.

## Notes

- Python packages (pinned in requirements.txt): klayout 0.30.12 (its `klayout.db` is
  our GDS byte writer and region engine), pytest 8.3.4.
- Timing (`bash .ci/run` on a clean clone, venv included), 64 cells, 580 tests (commit
  8b40c12): 8 cores 14.9 min wall; 2 cores (`taskset -c 0,1`, so `JOBS=2`) 25.2 min
  wall.  On 8 cores: sign-off 280 s (Magic abutment DRC 223 s and the KLayout deck
  121 s are single processes: the critical path), the characterization 132 s wall
  (1046 s of ngspice over 177 processes), the routed block 194 s.  On 2 cores: sign-off
  441 s, characterization 558 s, routed block 223 s.
- What made it fast: every ngspice run loads a cut-down copy of the kit's model library
  (0.6 s instead of 4.5-9 s, the same results: tests/test_models.py), and runs with
  `OMP_NUM_THREADS=1 OMP_WAIT_POLICY=PASSIVE`: ngspice starts a second OpenMP thread
  whose busy waiting made 8 parallel runs take 168 s each instead of 11 s.  Before
  these two changes the same suite took 33 min on 8 cores.

# OpenROAD flow for idle-keeper

```
make lib                                              # cells, LEF, CDL, Verilog into build/
.venv/bin/python -m idlekeeper signoff --out build    # the stages the flow starts from ...
.venv/bin/python -m idlekeeper characterize --out build
.venv/bin/python -m idlekeeper.flow run --out build [--lib path/to.lib]
```

The flow is a stage (idlekeeper/stages.py): it refuses to start unless the
characterize stage passed on the files now in `build/` (and the build is the whole
standard set), and it writes `build/verdicts/flow.json`.  `--lib` defaults to the
tt Liberty that stage wrote (`build/lib/idlekeeper__tt_025C_1v80.lib`).

## What is here

| path | what |
|---|---|
| `flow/platform/` | ORFS platform `idlekeeper`: `config.mk` (site `ik16site`, kit tech LEF `sky130_fd_sc_hd__nom.tlef` in place, our LEF/Liberty/GDS from the driver), `make_tracks.tcl`, `pdn.tcl` (met1 followpins 0.48 on our rails, met4/met5 straps), `global_connect.tcl`, `tapcell.tcl` (`ik_tap_1`, 14 um), `setRC.tcl`, `fastroute.tcl` |
| `flow/design/` | design config of the test block, SDC, `preserve.tcl` (dont_touch on every instance), `release_clock_sinks.tcl` (lets CTS reconnect the clock sinks) |
| `idlekeeper/flow/block.py` | the test block, generated from `catalog.standard_set()` so every cell is used |
| `idlekeeper/flow/orfs.py` | run-time platform copy, floorplan size, the `make` call |
| `idlekeeper/flow/checks.py`, `odbcheck.py`, `lvs.py`, `picture.py` | checks of the routed block |

Nothing of `$FLOW_HOME/platforms/sky130hd` is in the repo: the driver copies
`setRC.tcl` (sourced by ours), `sky130hd.lyt` (GDS merge), `fill.json` and
`rcx_patterns.rules` into `build/flow/platform/` with our sources at each run.

## The block (`ik_tagcmp`)

A two-way tag compare: the 16-bit tag arrives dual-rail in domino form (`t[i]`,
`tn[i]` low in precharge, one of them rises in evaluate); way w compares it with
a hard-wired key (0xA5C3, 0x5A3C) by choosing, per bit, the rail that is high on a
mismatch.  `miss_w` is the OR of those 16 rails through a three-level domino tree
rooted at an `ik_hsdom_or16_*`; every other domino cell is a level-1 or level-2
node of one of the trees.  Rails enter through BUFs, the clock through the largest
BUF (CTS then builds the tree from our BUFs), CLKD through a chain of all INVs,
spare domino inputs go to TIELO, TIEHI drives `tie_hi`, one TAP and each FILL are
instantiated too.  Every instance is dont_touch: the flow must place and route the
cells as written (timing repair is limited accordingly: no pin swap, no cloning,
no post-GRT repair; CTS may only insert buffers).

## Checks (build/flow/report.json)

`drt` (0 violations in the log and in `5_route_drc.rpt`), `rails` (each VGND/VPWR
iterm box on a VSS/VDD met1 rail of the odb and on no rail of the other net,
connected to that net), `rows` (rows of `ik16site` alternate R0/MX from the
bottom; each instance oriented as its row), `cells` (all 51 cells in the routed
odb; all non-physical ones in `6_final.v`), `gds` (every cell of `6_final.gds` is
the top, a routing via or one of our cells, XOR-equal to `build/cells/<c>/<c>.gds`),
`magic_drc` (`drc(full)` on the flattened block), `kit_drc` (`sky130A_mr.drc`,
feol beol offgrid), `lvs` (Magic extraction vs `6_final.v` + our CDL, netgen),
`sta` (OpenSTA: any Warning from `read_liberty` fails; worst max/min path with the
flow's SPEF), `simulation` (iverilog of `6_final.v` with our models: 64
precharge/evaluate cycles, `miss_w == (tag != K_w)`), pictures `block.png` and
`tapped_row.png`, and the flow wall time and per-stage times.

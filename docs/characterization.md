# Characterization and Liberty

`python -m idlekeeper characterize --out build` (part of `make test`) reads the
Magic-extracted netlists with R and C (`<cell>.pex.spice`: `extresist`, with each
net's capacitance to substrate rescaled to the plain extraction's total, see
`verify/rc.py` and [rc_vs_c.md](rc_vs_c.md)) that the sign-off wrote and writes
`build/lib/idlekeeper__<corner>.lib` for `tt_025C_1v80`, `ss_100C_1v60` and
`ff_n40C_1v95`.  `make update-lib` copies them to `lib/`; the tests require the
committed files to equal the regenerated ones.

## Benches (`idlekeeper/characterize/bench.py`)

Every ngspice run (sign-off, characterization, benches) loads a run-time copy of the
kit's `combined` model library cut down to the four FETs we use
(`idlekeeper/verify/models.py`, written to the temp folder, never to the repo): 0.6 s
to load instead of 4.5-9 s, the same results (tests/test_models.py compares an
extracted HS OR4 delay against the kit library at tt, ss and leak to 1e-6).

One ngspice process per cell and corner: the model library is loaded once and the
whole grid runs with `alterparam` + `reset` (a process with many cells in one deck
costs the square, because each cell's events shorten every cell's time step).

- Grid: input transition 0.01, 0.05, 0.15, 0.4, 1.0 ns (20-80%) x output load
  0.0005, 0.002, 0.006, 0.015, 0.04 pF times the drive.  Delays 50%-50%,
  transitions 20%-80%.  An input ramp of 0 to VDD over slew/0.6 has the index slew.
- Pin capacitance: AC at 1 MHz at the t = 0 operating point (clocks low: precharged,
  inputs low), |Im(I)| / (2 pi f V).  CLK and CLKD are reported separately.
- Energy per cycle: the supply charge over a whole 5 ns cycle times VDD, in the run
  at slew 0.05 ns and load 0.006 pF per drive unit: idle cycle (only the clocks
  toggle) and switching cycle (all inputs rise, X rises and is precharged back).
- Leakage: DC operating points.  Domino: precharged (clocks low, inputs low),
  evaluate with all inputs low (node held by the keeper; `.nodeset` starts it
  high), evaluate with all inputs high.  Static: input low and high.

## Modelling choices

- Static cells: `combinational` arcs with all four tables.
- Domino `Ai -> X`: `combinational`, `positive_unate`, rise tables only (X rises on
  evaluate; it falls only through precharge).  Measured after a precharge, with the
  input rising 0.1 ns after CLK and, for HS, CLKD 0.25 ns after CLK.  A0 and A(n-1)
  are measured; inputs in between carry the tables of the nearer end (their
  transistors are the same; the re-simulation check picks inputs at random).  The
  re-simulation of A8 of HS OR16 x2 once came out 14% fast: its bench had left the
  other 15 inputs floating.  Held low, A0, A8 and A15 give 118.1, 118.1 and 118.2 ps
  against the table's 118.3 ps.
- Domino `CLK -> X`: `falling_edge` (precharge: X falls after CLK falls), fall
  tables; D1 also `rising_edge` (X rises after CLK rises with an input already high).
  CD and HS have no rising CLK arc: a footless cell must not see a high input in
  precharge (its pull-down beats the precharge device there).
- CLK and CLKD are `clock : true` pins.  Internal power: the idle cycle's energy is
  split over CLK's two edges; the extra energy of a switching cycle is X's
  `rise_power` with related pin A0.  Energies in pJ per event.
- Domino `Ai` against `CLK`: `setup_falling`, a `rise_constraint` over the input
  slew (template `ik_setup`): the time from Ai 50% to X 90% VDD, measured on A0 in
  the same runs, at load index 2 (0.006 pF per drive unit, about FO4).  An input
  that rises later than this before `CLK` falls does not get X to 90% before the
  precharge starts; OpenSTA flags it as a setup violation (a test: HS OR4, an input
  0.1 ns before CLK falls violates, one 0.1 ns after CLK rises meets it).
- Not modelled: `CLKD -> X` timing (CLKD only gates the HS keeper; docs/clkd_cover.md
  checks its order against X on extracted netlists).

## Checks

- OpenSTA `read_liberty` of every corner prints no `Warning`; yosys
  `read_liberty -lib` accepts every corner.  A Liberty with a table row cut short
  makes OpenSTA warn (so the check can fail).
- One arc per cell (chosen from a hash of the cell name, at a table point of at
  least 0.03 ns) re-simulated at tt by a bench of its own (`verify/arc_check.py`:
  literal single-shot stimulus) within 10% of the table; the same check fails on a
  Liberty with that value halved.

## R+C extraction (issue 8, item 4): state on branch `rc`

Measured on the standard set, 2 cores (`taskset -c 2,3`, `JOBS=2`):

- The sign-off on the R+C netlists **fails** on two cells at ss (100 C, 1.60 V); every
  other check of every cell passes, and both cells pass at tt.
  - `ik_d1dom_or16_1`: X is 1.398 V 0.6 ns into evaluate (0.5 ns after the input
    rises), below 0.9 VDD = 1.44 V, for the one-hot vectors; C only: 1.477 V.
  - `ik_hsdom_or16_8`: the domino node is 1.431 V 50 ps before precharge ends (needs
    1.44 V) after the all-but-one vectors; C only: 1.479 V.  The precharge PMOS is
    0.84 um for every fan-in and drive.
  Nothing was loosened; fixing either is a sizing decision (precharge width, D1 OR16
  x1 evaluate path), not part of this change.
- So the characterize stage refuses to run and `lib/` still holds the Liberty made
  from the C-only netlists.  Characterizing the R+C netlists directly (outside the
  stage, for measurement only) gave tables that the sampled arc re-simulation accepts
  (513 points, 0 off by more than 10%).
- Runtime, the same job on the C-only and the R+C netlist run side by side:
  characterization at tt of all 59 cells 293 s -> 473 s of ngspice (x1.61); logic
  check at tt of the 42 domino cells 78 s -> 120 s (x1.54); noise margin at leak
  42 s -> 83 s (x1.97).  Magic: extraction of all 64 cells 2.6 s -> 5-7 s (summed
  over the two processes).  [rc_vs_c.md](rc_vs_c.md) has the delays, the noise
  margins and the netlist sizes.
- `taskset -c 2,3 make test OUT=/tmp/rc-build2 JOBS=2` on this state: 2 failed (the
  two ss logic checks above), 634 passed, 103 errors (every test that needs the
  characterize or flow stage: they refuse after the failed sign-off), 938 s wall, so
  without the characterization and the routed block.  The sign-off alone took 553 s
  (C only, same machine, busier: 616 s); the characterization run outside the stage
  1193 s (C only 1081 s at a higher machine load; the side-by-side figures above are
  the comparable ones).

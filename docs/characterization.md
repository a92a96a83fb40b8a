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
- The characterize stage re-simulates, per cell and corner, three table points, one
  from each third of the tables (index position (i/(n1-1) + j/(n2-1))/2: small slew
  and load, middle, large), drawn with a seed that is printed (`IK_ARC_SEED=<n>`
  repeats a run); each point checks the delay table and the transition table of its
  edge with a bench of its own (`verify/arc_check.py`: literal single-shot stimulus,
  all points of a cell on their own copies of it in one ngspice run) within 10%.
  A +30% change at one point is caught by a run with probability 1/|its stratum|
  (`arc_check.catch_rate`; tests check the sampler's rate over 4000 seeds and that a
  sampled point changed by 30% fails at tt, ss and ff, in a delay and in a
  transition table); a whole table or row changed is caught every run.  Not
  re-simulated: points below 0.03 ns, setup constraints, power.  The stage fails
  (and the flow will not start) when a point is off.

## R+C extraction

Every simulation (logic check, noise margin, precharge time, characterization, arc
re-simulation, the chain and cover benches) reads `<cell>.pex.spice`, the netlist with
R and C: Magic's `extresist` (tolerance 10) after `extract do resistance`
(`verify/magic.py`).  Magic 8.3.629's `extresist` counts each coupling capacitor
between labelled nets twice (once as coupling, once more to substrate on each net:
Magic issue #550; on the old HS OR8 x1 the domino node carried 5.43 fF against 2.98 fF
from plain extraction), so `verify/rc.py:correct` writes `.pex.spice` from Magic's
`.pexr.spice` with each net's capacitance to substrate scaled so that the net's total
equals the plain extraction's (`.pexc.spice`, kept for the comparison); the R network is
kept as Magic wrote it.  A test checks the per-net totals on every cell, and the
sign-off checks on every domino cell that the probed nodes (`dyn`, `kg`) reach every
terminal of their net through resistors of that net only.  C only against R+C, one
cell per family: [rc_vs_c.md](rc_vs_c.md).


# Sleep-mode domino for issue 10: schematic study (MHS OR8, MDDCVS XOR2)

Schematic level only (no layout, no parasitics).  Every number below is printed by the decks in
[mhs_study/](mhs_study/): in a scratch copy of that folder (no kit file in the repo), `cp
$PDK_ROOT/sky130A/libs.tech/combined/spinit .spiceinit; ngspice -b <deck>.sp` for `or8_tran_<c>`,
`or8_dc_<c>`, `xor2_tran_<c>`, `xor2_dc_<c>`, c = `tt` 27 C 1.80 V, `ss` 100 C 1.60 V, `leak` ff
100 C 1.95 V (2-10 min each on a loaded machine).  Cells are in `or8_cells.sp` / `xor2_cells.sp`, stimulus in the
`*_bench.sp` files.  Loads: 10 fF on every output, 50 ps edges, one 2 ns cycle as the sign-off
(CLKD = CLK + 0.25 ns; inputs rise 0.1 ns after CLK).  Pin convention: `SLEEP` (high = standby)
is the cell pin; the in-cell SSG (an inverter) makes `slb` = SLEEP_B on its own net.

## Why the paper's circuits fail here

The paper (Allam et al., Sec. 5 and 6) relies on a PMOS keeper whose source goes to SLEEP_B = 0 to
pull the domino node to ground; its process is 0.25 um at 2.5 V with HVT 550 mV, and it quotes
about 200 ps for the first MDDCVS stage to reach standby (about 60 ps for the next).  A PMOS cannot
pull its drain below about |Vtp| (plus body effect, its well is at VDD).  Taken literally in sky130
(MHS-P, MDDCVS-P: keeper, N1, P1, output PMOS lvt as the paper highlights them):

- MHS-P OR8, inputs low: 4 ns after SLEEP, dyn 0.910 V and X 1.361 V at tt (0.846 / 1.350 V at ss),
  X does not reach 90% VDD in the run: the failure docs/domino.md records for the extracted cell.
- MDDCVS-P XOR2, inputs all low: both rails stay high (1.892 V at tt), both cross-coupled keepers
  stay off, X = X_N = 0: nothing starts the paper's mechanism.  Valid vector (A=1, B=0): X_N
  reaches 90% after 671 ps (tt), 1033 ps (ss); d0 stops at 0.478 V.  DC standby with all inputs
  low at tt: rails 0.558 V, 453 nW (inverters mid-rail).
- pfet_01v8_lvt leaks far too much: at the leak corner MHS-P's active evaluate-low state draws
  2110 nW against HS's 8.84 nW; DCVS-1Vt (every device low-Vt) 3250-4015 nW.

So both candidates below add the published fix, a sleep NMOS from each dynamic node to VGND (Kursun
and Friedman's sleep switch; Kao and Chandrakasan's dual-Vt domino), keep the paper's SSG-fed
keeper source, and keep every PMOS hvt.

## OR8 x1 candidates (or8_cells.sp)

HS OR8 x1 (reference, `sizes('HS', 8, 1)`): pull-down 8 x nfet_01v8_lvt 0.82/0.15 (dyn-Ai-VGND),
precharge pfet_01v8_hvt 0.44 (VPWR-CLK-dyn), keeper pfet_01v8_hvt 0.42 (VPWR-kg-dyn), inverter
nfet_01v8 0.50 / pfet_01v8_hvt 1.00 (dyn -> X), N1 nfet_01v8 0.42 (X-CLKD-kg), P1 pfet_01v8_hvt
0.42 (VPWR-CLKD-kg).  All L 0.15 unless stated.

| device | MHS-K | **MHS-A (recommended)** | MHS-B | driven by, why |
|---|---|---|---|---|
| keeper | hvt 0.42, source slb | hvt 0.42, source slb | lvt 0.42/0.35, source slb | kg; SSG-fed source: in standby it aids the discharge, and with source = drain = 0 it cannot leak |
| N1 | nfet_01v8_lvt 0.42 | nfet_01v8_lvt 0.42 | nfet_01v8_lvt 0.42 | CLKD; lvt as the paper (on in standby, no cost) |
| P1, output PMOS | hvt | hvt | pfet_01v8_lvt (L 0.35) | the paper's lvt PMOS, in MHS-B only |
| SSGP / SSGN | hvt 0.42 / nfet_01v8 0.42 | same | same | SLEEP -> slb; SSGP off in standby, hvt |
| NS: dyn -> VGND | nfet_01v8 0.42 | nfet_01v8_lvt 0.82 | nfet_01v8_lvt 0.82 | SLEEP (the pin, ahead of slb); on in standby, so lvt costs no standby leakage; 0.82 is the pull-down's own finger |
| PU: VPWR -> X | - | pfet_01v8_hvt 0.42 | pfet_01v8_hvt 0.42 | slb; on in standby, off in active; X rises while NS is still discharging dyn |

Everything else as HS (precharge kept at 0.44: the sizing rule with NS's drain would give 0.47).
MHS-K is the plain sleep switch; it misses the 200 ps entry target, which is why MHS-A has the wider
NS and PU (in scratch runs not kept here, widening NS alone, standard or lvt up to 1.5 um, stayed
above 200 ps at tt: X's rise through the x1 hvt PMOS into 10 fF is the floor).  Constraint for the user: SLEEP may rise only
while CLK is high (NS against the precharge device otherwise).

### Measured (or8_tran_*, or8_dc_*)

| figure (target) | corner | HS | MHS-P | MHS-K | **MHS-A** | MHS-B |
|---|---|---|---|---|---|---|
| evaluate delay A0 -> X, ps (<= 1.05 x HS) | tt | 112.3 | 100.2 | 112.6 | **113.7 (+1.3%)** | 101.7 |
| | ss | 156.2 | 140.7 | 156.9 | **158.5 (+1.4%)** | 142.8 |
| | leak | 96.2 | 83.1 | 96.6 | **97.5 (+1.3%)** | 84.3 |
| sleep entry, inputs low: slb 50% -> X 90%, ps (<= 200 at tt) | tt | - | never | 232.4 | **152.5** | 149.5 |
| | ss | - | never | 332.5 | **217.9** | 217.0 |
| same from the SLEEP pin 50%, ps | tt / ss | - | never | 248.0 / 354.9 | **169.3 / 242.1** | 168.6 / 243.8 |
| inputs high: X before SLEEP / lowest X in standby (inputs fall inside it), V | tt | - | 1.800 / 1.768 | 1.800 / 1.791 | **1.800 / 1.779** | 1.800 / 1.779 |
| precharge CLK 50% -> dyn 90%, ps (in cycle / first after wake-up) | tt | 184.0 | 232.5 / 205.6 | 190.6 / 188.1 | **194.8 / 194.7** | 243.3 / 243.4 |
| | ss | 282.4 | 352.5 / 335.5 | 292.6 / 286.1 | **299.0 / 297.7** | 369.4 / 368.9 |
| wake-up, 1st evaluate A0 high: min X, V (> 0.9 VDD) | tt / ss | 1.796 / 1.589 | 1.793 / 1.586 | 1.796 / 1.589 | **1.796 / 1.588** | 1.794 / 1.585 |
| wake-up, 1st evaluate all low: max X, V (< 0.1 VDD) | tt / ss | 3e-6 / 9e-5 | 4e-4 / 1e-3 | 4e-5 / 2e-4 | **5e-5 / 2e-4** | 4e-4 / 1e-3 |
| noise margin, all inputs, V (>= 0.1 VDD) | tt / ss / leak | 0.575 / 0.574 / 0.468 | 0.542 / 0.536 / 0.425 | 0.541 / 0.534 / 0.427 | **0.541 / 0.534 / 0.427** | 0.542 / 0.536 / 0.425 |

Second evaluates after wake-up are right too (in the logs); the all-low evaluate's early glitch,
before the sign-off window, is 0.099 V at tt for MHS-A, 0.106 V for HS.

Leakage power (supply current x VDD, op), nW:

| state | corner | HS | MHS-P | MHS-K | **MHS-A** | MHS-B |
|---|---|---|---|---|---|---|
| standby (CLK, CLKD, SLEEP high), inputs low / high | leak | - | 0.263 / 0.259 | 0.278 / 0.278 | **0.278 / 0.278** | 0.259 / 0.259 |
| | tt | - | 0.039 / 0.031 | 0.0326 / 0.0326 | **0.0326 / 0.0326** | 0.0308 / 0.0308 |
| active evaluate low (HS: its idle state with inputs low) | leak | 8.84 | 2110 | 8.95 | **10.03** | 2111 |
| active evaluate high | leak | 0.268 | 909 | 0.316 | **0.316** | 909 |

MHS-A standby at the leak corner: **0.031 x** HS evaluate-low (target <= 0.1: met), 1.04 x HS
evaluate-high (HS with its inputs high is already in the low-leakage state; its figure depends on
the floating kg, held about a threshold below VDD by N1).  What leaks in standby: the off precharge
PMOS, the inverter NMOS and the SSG PMOS; every lvt device has Vds = 0.  (MHS-P's DC standby looks
low only because over infinite time the pull-downs' leakage drains dyn; its transient never sleeps.)

Issue 10 targets, MHS-A: all outputs high for every vector with no input gating: met.  Entry <= 200
ps at tt: met (152.5 ps from slb, 169.3 ps from the pin); ss 217.9 ps.  Leakage <= 0.1 x HS: met
(0.031).  Delay within 5%: met (+1.3 / +1.4 / +1.3%).  Wake-up: met.  NM >= 10% VDD at leak: met
(0.427 V).  LVT placement as the paper: met for the evaluate path, N1 and NS; **not** for P1, the
keeper and the output PMOS, which stay hvt because pfet_01v8_lvt multiplies the active evaluate-low
leakage by 210 (MHS-B 2111 nW against MHS-A 10.03 nW) for a 10.6% faster evaluate.

## MDDCVS XOR2 x1 (xor2_cells.sp)

The paper's Fig. 8 stage: footless rails d1 (falls when A^B, X = !d1) and d0 (X_N = !d0), shared tree
of 6 nfet_01v8_lvt 1.00 (p: A to VGND, q: A_N to VGND; d1-B_N-p, d1-B-q, d0-B-p, d0-B_N-q),
precharge 2 x hvt 0.42 on CLK, cross-coupled keepers 2 x hvt 0.42 (QK1 on d1 gated by d0, QK0 on d0
gated by d1), inverters I1/I2 nfet_01v8 0.50 / hvt 1.00, clock-delay pair I3 (CLK -> ckn: nfet_lvt
0.42 / hvt 0.42) and I4 (ckn -> CLKO: nfet_01v8 0.42 / hvt 0.42).  Reference DCVS: exactly these,
keeper sources on VPWR.  DCVS-1Vt: every device low-Vt (PMOS lvt L 0.35).  **MDDCVS-S
(recommended)**: DCVS + SSG (hvt 0.42 / nfet_01v8 0.42) feeding both keeper sources, NS1/NS0
nfet_01v8 1.00 (d1/d0 -> VGND, gate SLEEP), PU1/PU0 hvt 0.42 (VPWR -> X / X_N, gate slb).
MDDCVS-A: the same with lvt NS (rejected below).  MUX2 is the same tree with S/S_N at the bottom
and A1, A0, A1_N, A0_N on top: same device count and node loads, not simulated here.

| figure (target) | corner | DCVS | DCVS-1Vt | MDDCVS-P | MDDCVS-A | **MDDCVS-S** |
|---|---|---|---|---|---|---|
| delay A -> X (= A -> X_N), ps (<= 1.05 x DCVS) | tt | 116.95 | 108.4 | 107.8 | 119.3 | **119.5 (+2.2%)** |
| | ss | 165.1 | 154.5 | 153.2 | 169.0 | **169.5 (+2.6%)** |
| | leak | 101.7 | 92.3 | 91.7 | 103.5 | **103.7 (+2.0%)** |
| CLK -> CLKO, ps | tt | 70.5 | 65.1 | 64.6 | 70.5 | 70.5 |
| entry, all inputs low: slb 50% -> X, X_N 90%, ps | tt / ss | - | - | never | 137.0 / 195.3 | **139.6 / 198.5** |
| entry, A=1 B=0: slb 50% -> X_N 90%, ps | tt / ss | - | - | 671 / 1033 | 139.8 / 199.6 | **141.7 / 202.9** |
| same vectors from the SLEEP pin, ps | tt | - | - | - / 687 | 155.0 / 158.5 | **157.8 / 161.5** |
| standby: d1, d0 / X, X_N (s0 and s1 vectors) | tt | - | - | see above | < 10 nV / 1.800 V | **< 10 nV / 1.800 V** |
| noise margin (paper's: d1 low, noise on A_N, B), V | tt / ss / leak | 0.639 / 0.642 / 0.536 | 0.642 / 0.645 / 0.533 | 0.599 / 0.598 / 0.481 | 0.598 / 0.596 / 0.486 | **0.598 / 0.596 / 0.486** |
| wake-up: 1st evaluate A=1 B=0 min X / max X_N; 2nd A=1 B=1 max X / min X_N, V | tt | - | - | 1.785 / 6e-4 ; 2e-5 / 1.799 | 1.791 / 6e-4 ; 5e-7 / 1.799 | **1.791 / 6e-4 ; 5e-7 / 1.799** |
| | ss | - | - | 1.583 / 7e-4 ; 1e-4 / 1.585 | 1.587 / 6e-4 ; 8e-7 / 1.587 | **1.587 / 5e-4 ; 8e-7 / 1.587** |

Standby leakage at the leak corner (nW, all four vectors the same for MDDCVS): MDDCVS-S **0.531**;
DCVS 5.61 (inputs low) and 4.79 (valid vectors); DCVS-1Vt 3250 / 4015.  Ratio to DCVS: **0.095**
(inputs low), **0.111** (valid vectors: target 0.1 **not met**); to DCVS-1Vt 1.6e-4 and 1.3e-4.  I3 + I4 alone
leak 0.149 nW, the same in every version: without them in the cell (CLKD from ik_dlyclk, as the HS
cells) the ratios are 0.070 and 0.082.  Unmeasured knob: a longer L on the standby-off devices
(inverter NMOS, precharge, SSG PMOS), which switch only at precharge or mode change.

Why S, not A: DCVS has no static keeper while both rails wait high in evaluate (both cross-coupled
keepers are off); the rails hold on charge and in DC settle on leakage: DCVS 1.863 V at leak, MDDCVS-S
1.832 V, MDDCVS-A 1.760 V, just above 0.9 VDD (1.755 V), with 49.2 nW instead of 11.1 nW.  The lvt NS
bought 3 ps of entry.

## Recommendation for the layout work

- **MHS OR8 (and the other fan-ins / drives): MHS-A.**  Add to the dense plan: NS as one more
  pull-down finger (nfet_01v8_lvt, W = pull-down W) with gate SLEEP, on the dyn column like any input;
  the SSG (pfet_01v8_hvt 0.42 + nfet_01v8 0.42, input the SLEEP pin) in the free end of the rows;
  the keeper's source column moved from VPWR to the `slb` net (its own li1/met1 track, never a rail);
  PU (pfet_01v8_hvt 0.42, gate slb) on the inverter's X column in the PMOS row; N1 becomes
  nfet_01v8_lvt (lvtn over it, lvtn.3b spacing to its non-lvt neighbours).  Pins: SLEEP added.
  For higher drives, scale PU with the output PMOS (0.42 per 1.00 um) and re-run entry at ss.
- **MDDCVS XOR2 / MUX2: MDDCVS-S.**  NS1/NS0 nfet_01v8 (standard Vt), PU1/PU0 hvt, SSG as above,
  keepers' sources on slb; pins A, A_N, B, B_N, CLK, SLEEP, X, X_N (and CLKO if I3/I4 stay in the
  cell; leaving them out meets the 0.1 x leakage target, keeping them misses it at 0.111).
- **No lvt PMOS region is needed**: every PMOS stays pfet_01v8_hvt and the template's hvtp over the
  whole PMOS half stands.  The paper's lvt PMOS would be the only departure from its Vt placement,
  and it is taken on purpose (210x active leakage at the leak corner, MHS-B against MHS-A).
- What this study does not cover: extracted parasitics (the sign-off's R+C netlists will slow entry
  and evaluate; MHS-A has 47 ps of margin at tt), the other fan-ins, and MUX2 simulation.

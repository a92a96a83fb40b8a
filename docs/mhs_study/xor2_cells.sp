* xor2_cells.sp -- schematic-level dual-rail XOR2 x1 stages for the MDDCVS study (no parasitics).
* Included by xor2_tt.sp, xor2_ss.sp, xor2_leak.sp; not run on its own.
* Same ports for every subckt:  A A_N B B_N CLK SLEEP X X_N CLKO VPWR VGND  (VPB = VPWR, VNB = VGND)
* After the paper's Fig. 8 stage: two footless dynamic nodes d1 (falls when A^B: X rises) and d0
* (falls when !(A^B): X_N rises), cross-coupled PMOS keepers (QK1 on d1 gated by d0, QK0 on d0
* gated by d1), output inverters I1 (d1 -> X) and I2 (d0 -> X_N), and the clock-delay pair
* I3 (CLK -> ckn), I4 (ckn -> CLKO) that clocks the next stage.  Shared DCVS tree:
*   p: A to VGND, q: A_N to VGND;  d1 -B_N- p, d1 -B- q;  d0 -B- p, d0 -B_N- q.
* Stack devices 1.00 um (the project's W_STACK), precharge 0.42 hvt (load / 12 below minimum),
* keepers 0.42 / 0.15 hvt, output inverters 0.50 / 1.00 (the domino x1 inverter), I3 / I4 minimum.

* ---- DCVS: the reference, same devices without sleep (keeper sources on VPWR) ----
.subckt dcvs_xor2 A A_N B B_N CLK SLEEP X X_N CLKO VPWR VGND
XTA  p  A   VGND VGND sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15
XTAN q  A_N VGND VGND sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15
XT1  d1 B_N p    VGND sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15
XT2  d1 B   q    VGND sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15
XT3  d0 B   p    VGND sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15
XT4  d0 B_N q    VGND sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15
XPR1 d1 CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XPR0 d0 CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XQK1 d1 d0  VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XQK0 d0 d1  VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XI1N X   d1 VGND VGND sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
XI1P X   d1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XI2N X_N d0 VGND VGND sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
XI2P X_N d0 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XI3N ckn CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XI3P ckn CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XI4N CLKO ckn VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XI4P CLKO ckn VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
.ends dcvs_xor2

* ---- DCVS-1Vt: the paper's single-Vt comparison, every device low-Vt (pfet_01v8_lvt L 0.35) ----
.subckt dcvs1_xor2 A A_N B B_N CLK SLEEP X X_N CLKO VPWR VGND
XTA  p  A   VGND VGND sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15
XTAN q  A_N VGND VGND sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15
XT1  d1 B_N p    VGND sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15
XT2  d1 B   q    VGND sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15
XT3  d0 B   p    VGND sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15
XT4  d0 B_N q    VGND sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15
XPR1 d1 CLK VPWR VPWR sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XPR0 d0 CLK VPWR VPWR sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XQK1 d1 d0  VPWR VPWR sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XQK0 d0 d1  VPWR VPWR sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XI1N X   d1 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15
XI1P X   d1 VPWR VPWR sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35
XI2N X_N d0 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15
XI2P X_N d0 VPWR VPWR sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35
XI3N ckn CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XI3P ckn CLK VPWR VPWR sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XI4N CLKO ckn VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XI4P CLKO ckn VPWR VPWR sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
.ends dcvs1_xor2

* ---- MDDCVS-P: the paper's Fig. 8 taken literally (keeper sources on the SSG output slb) ----
* lvt: tree, I3 N, I4 P, I1/I2 P (pfet_01v8_lvt L 0.35), keepers lvt; hvt/standard: precharge,
* I1/I2 N, I3 P, I4 N, SSG P.  No other standby path.
.subckt mdp_xor2 A A_N B B_N CLK SLEEP X X_N CLKO VPWR VGND
XTA  p  A   VGND VGND sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15
XTAN q  A_N VGND VGND sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15
XT1  d1 B_N p    VGND sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15
XT2  d1 B   q    VGND sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15
XT3  d0 B   p    VGND sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15
XT4  d0 B_N q    VGND sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15
XPR1 d1 CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XPR0 d0 CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XQK1 d1 d0  slb  VPWR sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XQK0 d0 d1  slb  VPWR sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XI1N X   d1 VGND VGND sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
XI1P X   d1 VPWR VPWR sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35
XI2N X_N d0 VGND VGND sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
XI2P X_N d0 VPWR VPWR sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35
XI3N ckn CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XI3P ckn CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XI4N CLKO ckn VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XI4P CLKO ckn VPWR VPWR sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XSSGP slb SLEEP VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XSSGN slb SLEEP VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
.ends mdp_xor2

* ---- MDDCVS-A (recommended): DCVS + SSG + a sleep NMOS on each rail + a sleep pull-up on each output ----
* As MHS-A: NS1 / NS0 nfet_01v8_lvt 1.00 (a tree-height finger) from d1 / d0 to VGND, gate SLEEP;
* PU1 / PU0 pfet_01v8_hvt 0.42 from VPWR to X / X_N, gate slb; keeper sources on slb (SSG output).
* All PMOS hvt (the template as is); I3 N lvt as the paper; I4 P hvt (the paper's lvt PMOS leaks, see OR8).
.subckt mda_xor2 A A_N B B_N CLK SLEEP X X_N CLKO VPWR VGND
XTA  p  A   VGND VGND sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15
XTAN q  A_N VGND VGND sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15
XT1  d1 B_N p    VGND sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15
XT2  d1 B   q    VGND sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15
XT3  d0 B   p    VGND sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15
XT4  d0 B_N q    VGND sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15
XPR1 d1 CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XPR0 d0 CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XQK1 d1 d0  slb  VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XQK0 d0 d1  slb  VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XI1N X   d1 VGND VGND sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
XI1P X   d1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XI2N X_N d0 VGND VGND sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
XI2P X_N d0 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XI3N ckn CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XI3P ckn CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XI4N CLKO ckn VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XI4P CLKO ckn VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XSSGP slb SLEEP VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XSSGN slb SLEEP VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XNS1 d1 SLEEP VGND VGND sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15
XNS0 d0 SLEEP VGND VGND sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15
XPU1 X   slb VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XPU0 X_N slb VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
.ends mda_xor2

* ---- MDDCVS-S: MDDCVS-A with standard-Vt sleep NMOS (nfet_01v8 1.00): less leakage on the rails in active mode ----
.subckt mds_xor2 A A_N B B_N CLK SLEEP X X_N CLKO VPWR VGND
XTA  p  A   VGND VGND sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15
XTAN q  A_N VGND VGND sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15
XT1  d1 B_N p    VGND sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15
XT2  d1 B   q    VGND sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15
XT3  d0 B   p    VGND sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15
XT4  d0 B_N q    VGND sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.15
XPR1 d1 CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XPR0 d0 CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XQK1 d1 d0  slb  VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XQK0 d0 d1  slb  VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XI1N X   d1 VGND VGND sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
XI1P X   d1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XI2N X_N d0 VGND VGND sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
XI2P X_N d0 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XI3N ckn CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XI3P ckn CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XI4N CLKO ckn VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XI4P CLKO ckn VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XSSGP slb SLEEP VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XSSGN slb SLEEP VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XNS1 d1 SLEEP VGND VGND sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
XNS0 d0 SLEEP VGND VGND sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
XPU1 X   slb VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XPU0 X_N slb VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
.ends mds_xor2

* ---- I3 + I4 alone (the clock-delay pair every stage above carries), to separate its leakage ----
.subckt clkdly CLK CLKO VPWR VGND
XI3N ckn CLK VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XI3P ckn CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XI4N CLKO ckn VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XI4P CLKO ckn VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
.ends clkdly

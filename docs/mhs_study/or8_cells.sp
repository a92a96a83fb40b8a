* or8_cells.sp -- schematic-level OR8 x1 domino cells for the MHS study (no parasitics).
* Included by or8_tt.sp, or8_ss.sp, or8_leak.sp; not run on its own.
* Every subckt has the same ports so that one bench drives them all:
*   A0..A7 CLK CLKD SLEEP X VPWR VGND   (VPB = VPWR, VNB = VGND; HS ignores SLEEP)
* Internal nets: dyn domino node, kg keeper gate, slb SSG output (SLEEP_B, keeper source).
* Sizes: HS OR8 x1 exactly as idlekeeper/cells/domino.py sizes it (sizes('HS', 8, 1)).

* ---- HS OR8 x1: the project's cell (reference) ----
.subckt hs_or8 A0 A1 A2 A3 A4 A5 A6 A7 CLK CLKD SLEEP X VPWR VGND
XPD0 dyn A0 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.82 L=0.15
XPD1 dyn A1 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.82 L=0.15
XPD2 dyn A2 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.82 L=0.15
XPD3 dyn A3 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.82 L=0.15
XPD4 dyn A4 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.82 L=0.15
XPD5 dyn A5 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.82 L=0.15
XPD6 dyn A6 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.82 L=0.15
XPD7 dyn A7 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.82 L=0.15
XPRE dyn CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.44 L=0.15
XKP  dyn kg  VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XINN X dyn VGND VGND sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
XINP X dyn VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XN1  X CLKD kg VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP1  kg CLKD VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
.ends hs_or8

* ---- MHS-P: the paper's Fig. 6 taken literally in sky130 (shows the failure) ----
* keeper source on slb (SSG output); keeper, N1, P1, output PMOS lvt as the paper
* highlights them (pfet_01v8_lvt needs L >= 0.35); no other standby path.
.subckt mhsp_or8 A0 A1 A2 A3 A4 A5 A6 A7 CLK CLKD SLEEP X VPWR VGND
XPD0 dyn A0 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.82 L=0.15
XPD1 dyn A1 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.82 L=0.15
XPD2 dyn A2 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.82 L=0.15
XPD3 dyn A3 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.82 L=0.15
XPD4 dyn A4 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.82 L=0.15
XPD5 dyn A5 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.82 L=0.15
XPD6 dyn A6 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.82 L=0.15
XPD7 dyn A7 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.82 L=0.15
XPRE dyn CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.44 L=0.15
XKP  dyn kg  slb  VPWR sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XINN X dyn VGND VGND sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
XINP X dyn VPWR VPWR sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35
XN1  X CLKD kg VGND sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP1  kg CLKD VPWR VPWR sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XSSGP slb SLEEP VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XSSGN slb SLEEP VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
.ends mhsp_or8

* ---- MHS-K: HS + SSG + minimum sleep NMOS on dyn (Kursun-Friedman sleep switch); PMOS all hvt ----
* SSG: inverter SLEEP -> slb (hvt P off in standby, nfet_01v8 N), slb feeds only the keeper source.
* NS:  nfet_01v8 dyn -> VGND, gate SLEEP (on only in standby; off and non-switching in active).
* N1:  nfet_01v8_lvt (the paper's lvt N1); everything else as HS.
.subckt mhsk_or8 A0 A1 A2 A3 A4 A5 A6 A7 CLK CLKD SLEEP X VPWR VGND
XPD0 dyn A0 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.82 L=0.15
XPD1 dyn A1 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.82 L=0.15
XPD2 dyn A2 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.82 L=0.15
XPD3 dyn A3 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.82 L=0.15
XPD4 dyn A4 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.82 L=0.15
XPD5 dyn A5 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.82 L=0.15
XPD6 dyn A6 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.82 L=0.15
XPD7 dyn A7 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.82 L=0.15
XPRE dyn CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.44 L=0.15
XKP  dyn kg  slb  VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XINN X dyn VGND VGND sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
XINP X dyn VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XN1  X CLKD kg VGND sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP1  kg CLKD VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XSSGP slb SLEEP VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XSSGN slb SLEEP VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XNS  dyn SLEEP VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends mhsk_or8

* ---- MHS-A (recommended): MHS-K with NS as a 9th pull-down finger and a sleep pull-up on X ----
* NS:  nfet_01v8_lvt 0.82 dyn -> VGND, gate SLEEP (the pull-down's device: on in standby, so lvt
*      costs no standby leakage).  PU: pfet_01v8_hvt 0.42 VPWR -> X, gate slb (on in standby,
*      off in active): X rises while NS is still discharging dyn.
.subckt mhsa_or8 A0 A1 A2 A3 A4 A5 A6 A7 CLK CLKD SLEEP X VPWR VGND
XPD0 dyn A0 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.82 L=0.15
XPD1 dyn A1 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.82 L=0.15
XPD2 dyn A2 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.82 L=0.15
XPD3 dyn A3 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.82 L=0.15
XPD4 dyn A4 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.82 L=0.15
XPD5 dyn A5 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.82 L=0.15
XPD6 dyn A6 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.82 L=0.15
XPD7 dyn A7 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.82 L=0.15
XPRE dyn CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.44 L=0.15
XKP  dyn kg  slb  VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XINN X dyn VGND VGND sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
XINP X dyn VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XN1  X CLKD kg VGND sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP1  kg CLKD VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XSSGP slb SLEEP VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XSSGN slb SLEEP VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XNS  dyn SLEEP VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.82 L=0.15
XPU  X slb VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
.ends mhsa_or8

* ---- MHS-B: MHS-A with the paper's lvt PMOS (keeper, P1, output PMOS: pfet_01v8_lvt, L 0.35) ----
.subckt mhsb_or8 A0 A1 A2 A3 A4 A5 A6 A7 CLK CLKD SLEEP X VPWR VGND
XPD0 dyn A0 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.82 L=0.15
XPD1 dyn A1 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.82 L=0.15
XPD2 dyn A2 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.82 L=0.15
XPD3 dyn A3 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.82 L=0.15
XPD4 dyn A4 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.82 L=0.15
XPD5 dyn A5 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.82 L=0.15
XPD6 dyn A6 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.82 L=0.15
XPD7 dyn A7 VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.82 L=0.15
XPRE dyn CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.44 L=0.15
XKP  dyn kg  slb  VPWR sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XINN X dyn VGND VGND sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
XINP X dyn VPWR VPWR sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35
XN1  X CLKD kg VGND sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XP1  kg CLKD VPWR VPWR sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XSSGP slb SLEEP VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XSSGN slb SLEEP VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XNS  dyn SLEEP VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.82 L=0.15
XPU  X slb VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
.ends mhsb_or8


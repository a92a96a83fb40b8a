* xor2_tran_leak.sp -- MDDCVS study, XOR2 x1, ff models, 100 C, 1.95 V (schematic, no parasitics).
* Measures (xor2_tran_bench.sp): evaluate delay A -> X and A -> X_N, CLK -> CLKO, sleep entry
* (slb 50% and SLEEP pin 50% -> X / X_N 90%), standby state of both rails and outputs, wake-up.
* Run in a scratch copy of this folder (keep kit files out of the repo): cp $PDK_ROOT/sky130A/libs.tech/combined/spinit .spiceinit; ngspice -b xor2_tran_leak.sp
.param vdd=1.95
.temp 100
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.include xor2_cells.sp
.include xor2_tran_bench.sp
.csparam vdd={vdd}
.option klu
.control
tran 1p 7.5n
quit
.endc
.end

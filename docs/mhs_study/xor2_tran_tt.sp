* xor2_tran_tt.sp -- MDDCVS study, XOR2 x1, tt models, 27 C, 1.8 V (schematic, no parasitics).
* Measures (xor2_tran_bench.sp): evaluate delay A -> X and A -> X_N, CLK -> CLKO, sleep entry
* (slb 50% and SLEEP pin 50% -> X / X_N 90%), standby state of both rails and outputs, wake-up.
* Run in a scratch copy of this folder (keep kit files out of the repo): cp $PDK_ROOT/sky130A/libs.tech/combined/spinit .spiceinit; ngspice -b xor2_tran_tt.sp
.param vdd=1.8
.temp 27
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include xor2_cells.sp
.include xor2_tran_bench.sp
.csparam vdd={vdd}
.option klu
.control
tran 1p 7.5n
quit
.endc
.end

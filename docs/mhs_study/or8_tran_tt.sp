* or8_tran_tt.sp -- MHS study, OR8 x1, tt models, 27 C, 1.8 V (schematic, no parasitics).
* Measures (or8_tran_bench.sp): active evaluate delay A0 -> X, precharge time, sleep entry
* (inputs all low; all high and falling inside standby), standby state, wake-up.
* Run in a scratch copy of this folder (keep kit files out of the repo): cp $PDK_ROOT/sky130A/libs.tech/combined/spinit .spiceinit; ngspice -b or8_tran_tt.sp
.param vdd=1.8
.temp 27
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include or8_cells.sp
.include or8_tran_bench.sp
.csparam vdd={vdd}
.option klu
.control
tran 1p 7.5n
quit
.endc
.end

* or8_tran_ss.sp -- MHS study, OR8 x1, ss models, 100 C, 1.6 V (schematic, no parasitics).
* Measures (or8_tran_bench.sp): active evaluate delay A0 -> X, precharge time, sleep entry
* (inputs all low; all high and falling inside standby), standby state, wake-up.
* Run in a scratch copy of this folder (keep kit files out of the repo): cp $PDK_ROOT/sky130A/libs.tech/combined/spinit .spiceinit; ngspice -b or8_tran_ss.sp
.param vdd=1.6
.temp 100
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include or8_cells.sp
.include or8_tran_bench.sp
.csparam vdd={vdd}
.option klu
.control
tran 1p 7.5n
quit
.endc
.end

* or8_dc_tt.sp -- MHS study, OR8 x1, tt models, 27 C, 1.8 V (schematic, no parasitics).
* Measures (or8_dc_bench.sp): leakage power = supply current x VDD (op) in standby (inputs low /
* high) and in the active evaluate-low / evaluate-high states; noise margin (dc sweep, all inputs
* together, the input voltage at which dyn = 0.9 VDD).
* Run in a scratch copy of this folder (keep kit files out of the repo): cp $PDK_ROOT/sky130A/libs.tech/combined/spinit .spiceinit; ngspice -b or8_dc_tt.sp
.param vdd=1.8
.temp 27
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include or8_cells.sp
.include or8_dc_bench.sp
.csparam vdd={vdd}
.option klu
.control
op
echo "leakage power (nW) = supply current x VDD"
let p = -i(vp_n_hs)*vdd*1e9
echo "leak_active_eval_low_hs = $&p"
let p = -i(vp_leh_hs)*vdd*1e9
echo "leak_active_eval_high_hs = $&p"
let p = -i(vp_lsl_mp)*vdd*1e9
echo "leak_standby_inputs_low_mp = $&p"
let p = -i(vp_lsh_mp)*vdd*1e9
echo "leak_standby_inputs_high_mp = $&p"
let p = -i(vp_n_mp)*vdd*1e9
echo "leak_active_eval_low_mp = $&p"
let p = -i(vp_leh_mp)*vdd*1e9
echo "leak_active_eval_high_mp = $&p"
let p = -i(vp_lsl_mk)*vdd*1e9
echo "leak_standby_inputs_low_mk = $&p"
let p = -i(vp_lsh_mk)*vdd*1e9
echo "leak_standby_inputs_high_mk = $&p"
let p = -i(vp_n_mk)*vdd*1e9
echo "leak_active_eval_low_mk = $&p"
let p = -i(vp_leh_mk)*vdd*1e9
echo "leak_active_eval_high_mk = $&p"
let p = -i(vp_lsl_ma)*vdd*1e9
echo "leak_standby_inputs_low_ma = $&p"
let p = -i(vp_lsh_ma)*vdd*1e9
echo "leak_standby_inputs_high_ma = $&p"
let p = -i(vp_n_ma)*vdd*1e9
echo "leak_active_eval_low_ma = $&p"
let p = -i(vp_leh_ma)*vdd*1e9
echo "leak_active_eval_high_ma = $&p"
let p = -i(vp_lsl_mb)*vdd*1e9
echo "leak_standby_inputs_low_mb = $&p"
let p = -i(vp_lsh_mb)*vdd*1e9
echo "leak_standby_inputs_high_mb = $&p"
let p = -i(vp_n_mb)*vdd*1e9
echo "leak_active_eval_low_mb = $&p"
let p = -i(vp_leh_mb)*vdd*1e9
echo "leak_active_eval_high_mb = $&p"
dc vnm 0 1.2 0.005
meas dc nm_hs WHEN v(xn_hs.dyn)=$&vdd*0.9 FALL=1
meas dc nm_mp WHEN v(xn_mp.dyn)=$&vdd*0.9 FALL=1
meas dc nm_mk WHEN v(xn_mk.dyn)=$&vdd*0.9 FALL=1
meas dc nm_ma WHEN v(xn_ma.dyn)=$&vdd*0.9 FALL=1
meas dc nm_mb WHEN v(xn_mb.dyn)=$&vdd*0.9 FALL=1
quit
.endc
.end

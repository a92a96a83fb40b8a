* xor2_dc_tt.sp -- MDDCVS study, XOR2 x1, tt models, 27 C, 1.8 V (schematic, no parasitics).
* Measures (xor2_dc_bench.sp): leakage power = supply current x VDD (op) with the rail voltages,
* noise margin (the paper's: d1 discharged, noise on A_N and B; input voltage at which d0 = 0.9 VDD).
* Run in a scratch copy of this folder (keep kit files out of the repo): cp $PDK_ROOT/sky130A/libs.tech/combined/spinit .spiceinit; ngspice -b xor2_dc_tt.sp
.param vdd=1.8
.temp 27
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include xor2_cells.sp
.include xor2_dc_bench.sp
.csparam vdd={vdd}
.option klu
.control
op
echo "leakage power (nW) = supply current x VDD; rails d1 d0 (V)"
let p = -i(vp_l00_dc)*vdd*1e9
let r1 = v(xl00_dc.d1)
let r0 = v(xl00_dc.d0)
echo "leak_l00_dc = $&p   d1 = $&r1  d0 = $&r0"
let p = -i(vp_l10_dc)*vdd*1e9
let r1 = v(xl10_dc.d1)
let r0 = v(xl10_dc.d0)
echo "leak_l10_dc = $&p   d1 = $&r1  d0 = $&r0"
let p = -i(vp_l11_dc)*vdd*1e9
let r1 = v(xl11_dc.d1)
let r0 = v(xl11_dc.d0)
echo "leak_l11_dc = $&p   d1 = $&r1  d0 = $&r0"
let p = -i(vp_n_dc)*vdd*1e9
let r1 = v(xn_dc.d1)
let r0 = v(xn_dc.d0)
echo "leak_active_precharged_dc = $&p   d1 = $&r1  d0 = $&r0"
let p = -i(vp_l00_d1)*vdd*1e9
let r1 = v(xl00_d1.d1)
let r0 = v(xl00_d1.d0)
echo "leak_l00_d1 = $&p   d1 = $&r1  d0 = $&r0"
let p = -i(vp_l10_d1)*vdd*1e9
let r1 = v(xl10_d1.d1)
let r0 = v(xl10_d1.d0)
echo "leak_l10_d1 = $&p   d1 = $&r1  d0 = $&r0"
let p = -i(vp_l11_d1)*vdd*1e9
let r1 = v(xl11_d1.d1)
let r0 = v(xl11_d1.d0)
echo "leak_l11_d1 = $&p   d1 = $&r1  d0 = $&r0"
let p = -i(vp_n_d1)*vdd*1e9
let r1 = v(xn_d1.d1)
let r0 = v(xn_d1.d0)
echo "leak_active_precharged_d1 = $&p   d1 = $&r1  d0 = $&r0"
let p = -i(vp_l00_mp)*vdd*1e9
let r1 = v(xl00_mp.d1)
let r0 = v(xl00_mp.d0)
echo "leak_l00_mp = $&p   d1 = $&r1  d0 = $&r0"
let p = -i(vp_l10_mp)*vdd*1e9
let r1 = v(xl10_mp.d1)
let r0 = v(xl10_mp.d0)
echo "leak_l10_mp = $&p   d1 = $&r1  d0 = $&r0"
let p = -i(vp_l11_mp)*vdd*1e9
let r1 = v(xl11_mp.d1)
let r0 = v(xl11_mp.d0)
echo "leak_l11_mp = $&p   d1 = $&r1  d0 = $&r0"
let p = -i(vp_n_mp)*vdd*1e9
let r1 = v(xn_mp.d1)
let r0 = v(xn_mp.d0)
echo "leak_active_precharged_mp = $&p   d1 = $&r1  d0 = $&r0"
let p = -i(vp_l00_ma)*vdd*1e9
let r1 = v(xl00_ma.d1)
let r0 = v(xl00_ma.d0)
echo "leak_l00_ma = $&p   d1 = $&r1  d0 = $&r0"
let p = -i(vp_l10_ma)*vdd*1e9
let r1 = v(xl10_ma.d1)
let r0 = v(xl10_ma.d0)
echo "leak_l10_ma = $&p   d1 = $&r1  d0 = $&r0"
let p = -i(vp_l11_ma)*vdd*1e9
let r1 = v(xl11_ma.d1)
let r0 = v(xl11_ma.d0)
echo "leak_l11_ma = $&p   d1 = $&r1  d0 = $&r0"
let p = -i(vp_n_ma)*vdd*1e9
let r1 = v(xn_ma.d1)
let r0 = v(xn_ma.d0)
echo "leak_active_precharged_ma = $&p   d1 = $&r1  d0 = $&r0"
let p = -i(vp_l00_ms)*vdd*1e9
let r1 = v(xl00_ms.d1)
let r0 = v(xl00_ms.d0)
echo "leak_l00_ms = $&p   d1 = $&r1  d0 = $&r0"
let p = -i(vp_l10_ms)*vdd*1e9
let r1 = v(xl10_ms.d1)
let r0 = v(xl10_ms.d0)
echo "leak_l10_ms = $&p   d1 = $&r1  d0 = $&r0"
let p = -i(vp_l11_ms)*vdd*1e9
let r1 = v(xl11_ms.d1)
let r0 = v(xl11_ms.d0)
echo "leak_l11_ms = $&p   d1 = $&r1  d0 = $&r0"
let p = -i(vp_n_ms)*vdd*1e9
let r1 = v(xn_ms.d1)
let r0 = v(xn_ms.d0)
echo "leak_active_precharged_ms = $&p   d1 = $&r1  d0 = $&r0"
let p = -i(vp_ck)*vdd*1e9
echo "leak_i3i4_only = $&p"
dc vnm 0 1.2 0.005
meas dc nm_dc WHEN v(xnv_dc.d0)=$&vdd*0.9 FALL=1
meas dc nm_d1 WHEN v(xnv_d1.d0)=$&vdd*0.9 FALL=1
meas dc nm_mp WHEN v(xnv_mp.d0)=$&vdd*0.9 FALL=1
meas dc nm_ma WHEN v(xnv_ma.d0)=$&vdd*0.9 FALL=1
meas dc nm_ms WHEN v(xnv_ms.d0)=$&vdd*0.9 FALL=1
quit
.endc
.end

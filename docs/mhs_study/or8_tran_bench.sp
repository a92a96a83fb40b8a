* or8_tran_bench.sp -- transient instances and stimulus, included by or8_tran_<corner>.sp (needs .param vdd).
* Cells (or8_cells.sp): hs = HS OR8 x1 (reference), mp = MHS-P (the paper literally),
* mk = MHS-K (minimum sleep NMOS), ma = MHS-A (recommended), mb = MHS-B (MHS-A with lvt PMOS).
* Every instance: own supply vp_<group>_<cell> (VPWR = VPB), VGND = VNB = 0, 10 fF on X; 50 ps edges.
* d   active evaluate delay: CLK rises 1.00 ns, A0 rises 1.10 ns, CLKD 1.25 ns; A0 50% -> X 50%
* sl  sleep entry, inputs all low: evaluate from 1 ns (X low), SLEEP rises 3.00 ns;
*     SLEEP_B (slb) 50% falling -> X 90% rising, and SLEEP pin 50% -> X 90%
* sh  sleep entry, inputs all high (rise 1.10 ns, X high before SLEEP), SLEEP rises 3.00 ns,
*     inputs fall again at 4.50 ns inside standby: X must stay high
* w1  wake-up: standby from t=0 (CLK, CLKD, SLEEP high, inputs low), SLEEP falls 2.00 ns, precharge
*     3-4 ns, 1st evaluate 4-5 ns with A0 high (X high), precharge 5-6 ns, 2nd evaluate 6-7 ns all low
* w0  as w1 with the 1st evaluate all low (X low) and A0 high in the 2nd
*     (evaluate checks use the sign-off window: from 0.6 ns into evaluate to its end; HS runs w1/w0
*     too, its SLEEP pin unused, for the precharge time and the glitch figure)

vlo lo 0 0
vclk1  clk1  0 pwl(0 0 1n 0 1.05n {vdd})
vclkd1 clkd1 0 pwl(0 0 1.25n 0 1.30n {vdd})
va0d   a0d   0 pwl(0 0 1.1n 0 1.15n {vdd})
vahs   ahs   0 pwl(0 0 1.1n 0 1.15n {vdd} 4.5n {vdd} 4.55n 0)
vslp   slp   0 pwl(0 0 3n 0 3.05n {vdd})
vclkw  clkw  0 pwl(0 {vdd} 3n {vdd} 3.05n 0 4n 0 4.05n {vdd} 5n {vdd} 5.05n 0 6n 0 6.05n {vdd})
vclkdw clkdw 0 pwl(0 {vdd} 3.25n {vdd} 3.30n 0 4.25n 0 4.30n {vdd} 5.25n {vdd} 5.30n 0 6.25n 0 6.30n {vdd})
vslpw  slpw  0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
va0w1  a0w1  0 pwl(0 0 4.1n 0 4.15n {vdd} 4.85n {vdd} 4.9n 0)
va0w0  a0w0  0 pwl(0 0 6.1n 0 6.15n {vdd})

vp_d_hs vp_d_hs 0 {vdd}
xd_hs a0d lo lo lo lo lo lo lo clk1 clkd1 lo x_d_hs vp_d_hs 0 hs_or8
cd_hs x_d_hs 0 10f
vp_w1_hs vp_w1_hs 0 {vdd}
xw1_hs a0w1 lo lo lo lo lo lo lo clkw clkdw slpw x_w1_hs vp_w1_hs 0 hs_or8
cw1_hs x_w1_hs 0 10f
vp_w0_hs vp_w0_hs 0 {vdd}
xw0_hs a0w0 lo lo lo lo lo lo lo clkw clkdw slpw x_w0_hs vp_w0_hs 0 hs_or8
cw0_hs x_w0_hs 0 10f
vp_d_mp vp_d_mp 0 {vdd}
xd_mp a0d lo lo lo lo lo lo lo clk1 clkd1 lo x_d_mp vp_d_mp 0 mhsp_or8
cd_mp x_d_mp 0 10f
vp_w1_mp vp_w1_mp 0 {vdd}
xw1_mp a0w1 lo lo lo lo lo lo lo clkw clkdw slpw x_w1_mp vp_w1_mp 0 mhsp_or8
cw1_mp x_w1_mp 0 10f
vp_w0_mp vp_w0_mp 0 {vdd}
xw0_mp a0w0 lo lo lo lo lo lo lo clkw clkdw slpw x_w0_mp vp_w0_mp 0 mhsp_or8
cw0_mp x_w0_mp 0 10f
vp_d_mk vp_d_mk 0 {vdd}
xd_mk a0d lo lo lo lo lo lo lo clk1 clkd1 lo x_d_mk vp_d_mk 0 mhsk_or8
cd_mk x_d_mk 0 10f
vp_w1_mk vp_w1_mk 0 {vdd}
xw1_mk a0w1 lo lo lo lo lo lo lo clkw clkdw slpw x_w1_mk vp_w1_mk 0 mhsk_or8
cw1_mk x_w1_mk 0 10f
vp_w0_mk vp_w0_mk 0 {vdd}
xw0_mk a0w0 lo lo lo lo lo lo lo clkw clkdw slpw x_w0_mk vp_w0_mk 0 mhsk_or8
cw0_mk x_w0_mk 0 10f
vp_d_ma vp_d_ma 0 {vdd}
xd_ma a0d lo lo lo lo lo lo lo clk1 clkd1 lo x_d_ma vp_d_ma 0 mhsa_or8
cd_ma x_d_ma 0 10f
vp_w1_ma vp_w1_ma 0 {vdd}
xw1_ma a0w1 lo lo lo lo lo lo lo clkw clkdw slpw x_w1_ma vp_w1_ma 0 mhsa_or8
cw1_ma x_w1_ma 0 10f
vp_w0_ma vp_w0_ma 0 {vdd}
xw0_ma a0w0 lo lo lo lo lo lo lo clkw clkdw slpw x_w0_ma vp_w0_ma 0 mhsa_or8
cw0_ma x_w0_ma 0 10f
vp_d_mb vp_d_mb 0 {vdd}
xd_mb a0d lo lo lo lo lo lo lo clk1 clkd1 lo x_d_mb vp_d_mb 0 mhsb_or8
cd_mb x_d_mb 0 10f
vp_w1_mb vp_w1_mb 0 {vdd}
xw1_mb a0w1 lo lo lo lo lo lo lo clkw clkdw slpw x_w1_mb vp_w1_mb 0 mhsb_or8
cw1_mb x_w1_mb 0 10f
vp_w0_mb vp_w0_mb 0 {vdd}
xw0_mb a0w0 lo lo lo lo lo lo lo clkw clkdw slpw x_w0_mb vp_w0_mb 0 mhsb_or8
cw0_mb x_w0_mb 0 10f
vp_sl_mp vp_sl_mp 0 {vdd}
xsl_mp lo lo lo lo lo lo lo lo clk1 clkd1 slp x_sl_mp vp_sl_mp 0 mhsp_or8
csl_mp x_sl_mp 0 10f
vp_sh_mp vp_sh_mp 0 {vdd}
xsh_mp ahs ahs ahs ahs ahs ahs ahs ahs clk1 clkd1 slp x_sh_mp vp_sh_mp 0 mhsp_or8
csh_mp x_sh_mp 0 10f
vp_sl_mk vp_sl_mk 0 {vdd}
xsl_mk lo lo lo lo lo lo lo lo clk1 clkd1 slp x_sl_mk vp_sl_mk 0 mhsk_or8
csl_mk x_sl_mk 0 10f
vp_sh_mk vp_sh_mk 0 {vdd}
xsh_mk ahs ahs ahs ahs ahs ahs ahs ahs clk1 clkd1 slp x_sh_mk vp_sh_mk 0 mhsk_or8
csh_mk x_sh_mk 0 10f
vp_sl_ma vp_sl_ma 0 {vdd}
xsl_ma lo lo lo lo lo lo lo lo clk1 clkd1 slp x_sl_ma vp_sl_ma 0 mhsa_or8
csl_ma x_sl_ma 0 10f
vp_sh_ma vp_sh_ma 0 {vdd}
xsh_ma ahs ahs ahs ahs ahs ahs ahs ahs clk1 clkd1 slp x_sh_ma vp_sh_ma 0 mhsa_or8
csh_ma x_sh_ma 0 10f
vp_sl_mb vp_sl_mb 0 {vdd}
xsl_mb lo lo lo lo lo lo lo lo clk1 clkd1 slp x_sl_mb vp_sl_mb 0 mhsb_or8
csl_mb x_sl_mb 0 10f
vp_sh_mb vp_sh_mb 0 {vdd}
xsh_mb ahs ahs ahs ahs ahs ahs ahs ahs clk1 clkd1 slp x_sh_mb vp_sh_mb 0 mhsb_or8
csh_mb x_sh_mb 0 10f

.meas tran delay_hs TRIG v(a0d) VAL={0.5*vdd} RISE=1 TARG v(x_d_hs) VAL={0.5*vdd} RISE=1
.meas tran precharge_hs TRIG v(clkw) VAL={0.5*vdd} FALL=2 TARG v(xw1_hs.dyn) VAL={0.9*vdd} RISE=1 TD=5n
.meas tran delay_mp TRIG v(a0d) VAL={0.5*vdd} RISE=1 TARG v(x_d_mp) VAL={0.5*vdd} RISE=1
.meas tran precharge_mp TRIG v(clkw) VAL={0.5*vdd} FALL=2 TARG v(xw1_mp.dyn) VAL={0.9*vdd} RISE=1 TD=5n
.meas tran delay_mk TRIG v(a0d) VAL={0.5*vdd} RISE=1 TARG v(x_d_mk) VAL={0.5*vdd} RISE=1
.meas tran precharge_mk TRIG v(clkw) VAL={0.5*vdd} FALL=2 TARG v(xw1_mk.dyn) VAL={0.9*vdd} RISE=1 TD=5n
.meas tran delay_ma TRIG v(a0d) VAL={0.5*vdd} RISE=1 TARG v(x_d_ma) VAL={0.5*vdd} RISE=1
.meas tran precharge_ma TRIG v(clkw) VAL={0.5*vdd} FALL=2 TARG v(xw1_ma.dyn) VAL={0.9*vdd} RISE=1 TD=5n
.meas tran delay_mb TRIG v(a0d) VAL={0.5*vdd} RISE=1 TARG v(x_d_mb) VAL={0.5*vdd} RISE=1
.meas tran precharge_mb TRIG v(clkw) VAL={0.5*vdd} FALL=2 TARG v(xw1_mb.dyn) VAL={0.9*vdd} RISE=1 TD=5n
.meas tran entry_slb_low_mp TRIG v(xsl_mp.slb) VAL={0.5*vdd} FALL=1 TARG v(x_sl_mp) VAL={0.9*vdd} RISE=1
.meas tran entry_pin_low_mp TRIG v(slp) VAL={0.5*vdd} RISE=1 TARG v(x_sl_mp) VAL={0.9*vdd} RISE=1
.meas tran sb_low_x_mp FIND v(x_sl_mp) AT=7n
.meas tran sb_low_dyn_mp FIND v(xsl_mp.dyn) AT=7n
.meas tran sh_x_before_mp MIN v(x_sh_mp) FROM=2.5n TO=3n
.meas tran sh_x_min_standby_mp MIN v(x_sh_mp) FROM=3n TO=7n
.meas tran sh_dyn_end_mp FIND v(xsh_mp.dyn) AT=7n
.meas tran wake_precharge_mp TRIG v(clkw) VAL={0.5*vdd} FALL=1 TARG v(xw1_mp.dyn) VAL={0.9*vdd} RISE=1 TD=3n
.meas tran entry_slb_low_mk TRIG v(xsl_mk.slb) VAL={0.5*vdd} FALL=1 TARG v(x_sl_mk) VAL={0.9*vdd} RISE=1
.meas tran entry_pin_low_mk TRIG v(slp) VAL={0.5*vdd} RISE=1 TARG v(x_sl_mk) VAL={0.9*vdd} RISE=1
.meas tran sb_low_x_mk FIND v(x_sl_mk) AT=7n
.meas tran sb_low_dyn_mk FIND v(xsl_mk.dyn) AT=7n
.meas tran sh_x_before_mk MIN v(x_sh_mk) FROM=2.5n TO=3n
.meas tran sh_x_min_standby_mk MIN v(x_sh_mk) FROM=3n TO=7n
.meas tran sh_dyn_end_mk FIND v(xsh_mk.dyn) AT=7n
.meas tran wake_precharge_mk TRIG v(clkw) VAL={0.5*vdd} FALL=1 TARG v(xw1_mk.dyn) VAL={0.9*vdd} RISE=1 TD=3n
.meas tran entry_slb_low_ma TRIG v(xsl_ma.slb) VAL={0.5*vdd} FALL=1 TARG v(x_sl_ma) VAL={0.9*vdd} RISE=1
.meas tran entry_pin_low_ma TRIG v(slp) VAL={0.5*vdd} RISE=1 TARG v(x_sl_ma) VAL={0.9*vdd} RISE=1
.meas tran sb_low_x_ma FIND v(x_sl_ma) AT=7n
.meas tran sb_low_dyn_ma FIND v(xsl_ma.dyn) AT=7n
.meas tran sh_x_before_ma MIN v(x_sh_ma) FROM=2.5n TO=3n
.meas tran sh_x_min_standby_ma MIN v(x_sh_ma) FROM=3n TO=7n
.meas tran sh_dyn_end_ma FIND v(xsh_ma.dyn) AT=7n
.meas tran wake_precharge_ma TRIG v(clkw) VAL={0.5*vdd} FALL=1 TARG v(xw1_ma.dyn) VAL={0.9*vdd} RISE=1 TD=3n
.meas tran entry_slb_low_mb TRIG v(xsl_mb.slb) VAL={0.5*vdd} FALL=1 TARG v(x_sl_mb) VAL={0.9*vdd} RISE=1
.meas tran entry_pin_low_mb TRIG v(slp) VAL={0.5*vdd} RISE=1 TARG v(x_sl_mb) VAL={0.9*vdd} RISE=1
.meas tran sb_low_x_mb FIND v(x_sl_mb) AT=7n
.meas tran sb_low_dyn_mb FIND v(xsl_mb.dyn) AT=7n
.meas tran sh_x_before_mb MIN v(x_sh_mb) FROM=2.5n TO=3n
.meas tran sh_x_min_standby_mb MIN v(x_sh_mb) FROM=3n TO=7n
.meas tran sh_dyn_end_mb FIND v(xsh_mb.dyn) AT=7n
.meas tran wake_precharge_mb TRIG v(clkw) VAL={0.5*vdd} FALL=1 TARG v(xw1_mb.dyn) VAL={0.9*vdd} RISE=1 TD=3n
.meas tran w_x_standby_hs FIND v(x_w1_hs) AT=2n
.meas tran w1_eval1_xmin_hs MIN v(x_w1_hs) FROM=4.6n TO=5n
.meas tran w1_eval1_delay_hs TRIG v(a0w1) VAL={0.5*vdd} RISE=1 TARG v(x_w1_hs) VAL={0.5*vdd} RISE=1
.meas tran w1_eval2_xmax_hs MAX v(x_w1_hs) FROM=6.6n TO=7n
.meas tran w0_eval1_xmax_hs MAX v(x_w0_hs) FROM=4.6n TO=5n
.meas tran w0_eval1_glitch_hs MAX v(x_w0_hs) FROM=4n TO=5n
.meas tran w0_eval1_dyn_hs FIND v(xw0_hs.dyn) AT=5n
.meas tran w0_eval2_xmin_hs MIN v(x_w0_hs) FROM=6.6n TO=7n
.meas tran w_x_standby_mp FIND v(x_w1_mp) AT=2n
.meas tran w1_eval1_xmin_mp MIN v(x_w1_mp) FROM=4.6n TO=5n
.meas tran w1_eval1_delay_mp TRIG v(a0w1) VAL={0.5*vdd} RISE=1 TARG v(x_w1_mp) VAL={0.5*vdd} RISE=1
.meas tran w1_eval2_xmax_mp MAX v(x_w1_mp) FROM=6.6n TO=7n
.meas tran w0_eval1_xmax_mp MAX v(x_w0_mp) FROM=4.6n TO=5n
.meas tran w0_eval1_glitch_mp MAX v(x_w0_mp) FROM=4n TO=5n
.meas tran w0_eval1_dyn_mp FIND v(xw0_mp.dyn) AT=5n
.meas tran w0_eval2_xmin_mp MIN v(x_w0_mp) FROM=6.6n TO=7n
.meas tran w_x_standby_mk FIND v(x_w1_mk) AT=2n
.meas tran w1_eval1_xmin_mk MIN v(x_w1_mk) FROM=4.6n TO=5n
.meas tran w1_eval1_delay_mk TRIG v(a0w1) VAL={0.5*vdd} RISE=1 TARG v(x_w1_mk) VAL={0.5*vdd} RISE=1
.meas tran w1_eval2_xmax_mk MAX v(x_w1_mk) FROM=6.6n TO=7n
.meas tran w0_eval1_xmax_mk MAX v(x_w0_mk) FROM=4.6n TO=5n
.meas tran w0_eval1_glitch_mk MAX v(x_w0_mk) FROM=4n TO=5n
.meas tran w0_eval1_dyn_mk FIND v(xw0_mk.dyn) AT=5n
.meas tran w0_eval2_xmin_mk MIN v(x_w0_mk) FROM=6.6n TO=7n
.meas tran w_x_standby_ma FIND v(x_w1_ma) AT=2n
.meas tran w1_eval1_xmin_ma MIN v(x_w1_ma) FROM=4.6n TO=5n
.meas tran w1_eval1_delay_ma TRIG v(a0w1) VAL={0.5*vdd} RISE=1 TARG v(x_w1_ma) VAL={0.5*vdd} RISE=1
.meas tran w1_eval2_xmax_ma MAX v(x_w1_ma) FROM=6.6n TO=7n
.meas tran w0_eval1_xmax_ma MAX v(x_w0_ma) FROM=4.6n TO=5n
.meas tran w0_eval1_glitch_ma MAX v(x_w0_ma) FROM=4n TO=5n
.meas tran w0_eval1_dyn_ma FIND v(xw0_ma.dyn) AT=5n
.meas tran w0_eval2_xmin_ma MIN v(x_w0_ma) FROM=6.6n TO=7n
.meas tran w_x_standby_mb FIND v(x_w1_mb) AT=2n
.meas tran w1_eval1_xmin_mb MIN v(x_w1_mb) FROM=4.6n TO=5n
.meas tran w1_eval1_delay_mb TRIG v(a0w1) VAL={0.5*vdd} RISE=1 TARG v(x_w1_mb) VAL={0.5*vdd} RISE=1
.meas tran w1_eval2_xmax_mb MAX v(x_w1_mb) FROM=6.6n TO=7n
.meas tran w0_eval1_xmax_mb MAX v(x_w0_mb) FROM=4.6n TO=5n
.meas tran w0_eval1_glitch_mb MAX v(x_w0_mb) FROM=4n TO=5n
.meas tran w0_eval1_dyn_mb FIND v(xw0_mb.dyn) AT=5n
.meas tran w0_eval2_xmin_mb MIN v(x_w0_mb) FROM=6.6n TO=7n

* xor2_tran_bench.sp -- transient instances and stimulus, included by xor2_tran_<corner>.sp (needs .param vdd).
* Cells (xor2_cells.sp): dc = DCVS (reference: same devices, no sleep), d1 = DCVS-1Vt (every
* device low-Vt), mp = MDDCVS-P (the paper literally), ma = MDDCVS-A (lvt sleep NMOS),
* ms = MDDCVS-S (standard-Vt sleep NMOS).
* Own supply vp_<group>_<cell> per instance; 10 fF on X and X_N, 2 fF on CLKO; 50 ps edges.
* dA  CLK rises 1.00 ns, A and B_N rise 1.10 ns: A 50% -> X 50%;  dB  A and B rise: A 50% -> X_N 50%
* s0  sleep entry, inputs all low (both rails high): SLEEP rises 3.00 ns
* s1  sleep entry, A = 1, B = 0 (X already high, X_N low): SLEEP rises 3.00 ns
* w   wake-up: standby from t=0, SLEEP falls 2 ns, precharge 3-4 ns, evaluate 4-5 ns A = 1, B = 0
*     (X high, X_N low), precharge 5-6 ns, evaluate 6-7 ns A = 1, B = 1 (X low, X_N high);
*     checks in the sign-off window (0.6 ns into evaluate to its end)

vlo lo 0 0
vclk1  clk1  0 pwl(0 0 1n 0 1.05n {vdd})
vin1   in1   0 pwl(0 0 1.1n 0 1.15n {vdd})
vslp   slp   0 pwl(0 0 3n 0 3.05n {vdd})
vclkw  clkw  0 pwl(0 {vdd} 3n {vdd} 3.05n 0 4n 0 4.05n {vdd} 5n {vdd} 5.05n 0 6n 0 6.05n {vdd})
vslpw  slpw  0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
vaw    aw    0 pwl(0 0 4.1n 0 4.15n {vdd} 4.85n {vdd} 4.9n 0 6.1n 0 6.15n {vdd})
vbnw   bnw   0 pwl(0 0 4.1n 0 4.15n {vdd} 4.85n {vdd} 4.9n 0)
vbw    bw    0 pwl(0 0 6.1n 0 6.15n {vdd})

vp_dA_dc vp_dA_dc 0 {vdd}
xdA_dc in1 lo lo in1 clk1 lo x_dA_dc xn_dA_dc co_dA_dc vp_dA_dc 0 dcvs_xor2
cdA_dca x_dA_dc 0 10f
cdA_dcb xn_dA_dc 0 10f
cdA_dcc co_dA_dc 0 2f
vp_dB_dc vp_dB_dc 0 {vdd}
xdB_dc in1 lo in1 lo clk1 lo x_dB_dc xn_dB_dc co_dB_dc vp_dB_dc 0 dcvs_xor2
cdB_dca x_dB_dc 0 10f
cdB_dcb xn_dB_dc 0 10f
cdB_dcc co_dB_dc 0 2f
vp_dA_d1 vp_dA_d1 0 {vdd}
xdA_d1 in1 lo lo in1 clk1 lo x_dA_d1 xn_dA_d1 co_dA_d1 vp_dA_d1 0 dcvs1_xor2
cdA_d1a x_dA_d1 0 10f
cdA_d1b xn_dA_d1 0 10f
cdA_d1c co_dA_d1 0 2f
vp_dB_d1 vp_dB_d1 0 {vdd}
xdB_d1 in1 lo in1 lo clk1 lo x_dB_d1 xn_dB_d1 co_dB_d1 vp_dB_d1 0 dcvs1_xor2
cdB_d1a x_dB_d1 0 10f
cdB_d1b xn_dB_d1 0 10f
cdB_d1c co_dB_d1 0 2f
vp_dA_mp vp_dA_mp 0 {vdd}
xdA_mp in1 lo lo in1 clk1 lo x_dA_mp xn_dA_mp co_dA_mp vp_dA_mp 0 mdp_xor2
cdA_mpa x_dA_mp 0 10f
cdA_mpb xn_dA_mp 0 10f
cdA_mpc co_dA_mp 0 2f
vp_dB_mp vp_dB_mp 0 {vdd}
xdB_mp in1 lo in1 lo clk1 lo x_dB_mp xn_dB_mp co_dB_mp vp_dB_mp 0 mdp_xor2
cdB_mpa x_dB_mp 0 10f
cdB_mpb xn_dB_mp 0 10f
cdB_mpc co_dB_mp 0 2f
vp_dA_ma vp_dA_ma 0 {vdd}
xdA_ma in1 lo lo in1 clk1 lo x_dA_ma xn_dA_ma co_dA_ma vp_dA_ma 0 mda_xor2
cdA_maa x_dA_ma 0 10f
cdA_mab xn_dA_ma 0 10f
cdA_mac co_dA_ma 0 2f
vp_dB_ma vp_dB_ma 0 {vdd}
xdB_ma in1 lo in1 lo clk1 lo x_dB_ma xn_dB_ma co_dB_ma vp_dB_ma 0 mda_xor2
cdB_maa x_dB_ma 0 10f
cdB_mab xn_dB_ma 0 10f
cdB_mac co_dB_ma 0 2f
vp_dA_ms vp_dA_ms 0 {vdd}
xdA_ms in1 lo lo in1 clk1 lo x_dA_ms xn_dA_ms co_dA_ms vp_dA_ms 0 mds_xor2
cdA_msa x_dA_ms 0 10f
cdA_msb xn_dA_ms 0 10f
cdA_msc co_dA_ms 0 2f
vp_dB_ms vp_dB_ms 0 {vdd}
xdB_ms in1 lo in1 lo clk1 lo x_dB_ms xn_dB_ms co_dB_ms vp_dB_ms 0 mds_xor2
cdB_msa x_dB_ms 0 10f
cdB_msb xn_dB_ms 0 10f
cdB_msc co_dB_ms 0 2f
vp_s0_mp vp_s0_mp 0 {vdd}
xs0_mp lo lo lo lo clk1 slp x_s0_mp xn_s0_mp co_s0_mp vp_s0_mp 0 mdp_xor2
cs0_mpa x_s0_mp 0 10f
cs0_mpb xn_s0_mp 0 10f
cs0_mpc co_s0_mp 0 2f
vp_s1_mp vp_s1_mp 0 {vdd}
xs1_mp in1 lo lo in1 clk1 slp x_s1_mp xn_s1_mp co_s1_mp vp_s1_mp 0 mdp_xor2
cs1_mpa x_s1_mp 0 10f
cs1_mpb xn_s1_mp 0 10f
cs1_mpc co_s1_mp 0 2f
vp_w_mp vp_w_mp 0 {vdd}
xw_mp aw lo bw bnw clkw slpw x_w_mp xn_w_mp co_w_mp vp_w_mp 0 mdp_xor2
cw_mpa x_w_mp 0 10f
cw_mpb xn_w_mp 0 10f
cw_mpc co_w_mp 0 2f
vp_s0_ma vp_s0_ma 0 {vdd}
xs0_ma lo lo lo lo clk1 slp x_s0_ma xn_s0_ma co_s0_ma vp_s0_ma 0 mda_xor2
cs0_maa x_s0_ma 0 10f
cs0_mab xn_s0_ma 0 10f
cs0_mac co_s0_ma 0 2f
vp_s1_ma vp_s1_ma 0 {vdd}
xs1_ma in1 lo lo in1 clk1 slp x_s1_ma xn_s1_ma co_s1_ma vp_s1_ma 0 mda_xor2
cs1_maa x_s1_ma 0 10f
cs1_mab xn_s1_ma 0 10f
cs1_mac co_s1_ma 0 2f
vp_w_ma vp_w_ma 0 {vdd}
xw_ma aw lo bw bnw clkw slpw x_w_ma xn_w_ma co_w_ma vp_w_ma 0 mda_xor2
cw_maa x_w_ma 0 10f
cw_mab xn_w_ma 0 10f
cw_mac co_w_ma 0 2f
vp_s0_ms vp_s0_ms 0 {vdd}
xs0_ms lo lo lo lo clk1 slp x_s0_ms xn_s0_ms co_s0_ms vp_s0_ms 0 mds_xor2
cs0_msa x_s0_ms 0 10f
cs0_msb xn_s0_ms 0 10f
cs0_msc co_s0_ms 0 2f
vp_s1_ms vp_s1_ms 0 {vdd}
xs1_ms in1 lo lo in1 clk1 slp x_s1_ms xn_s1_ms co_s1_ms vp_s1_ms 0 mds_xor2
cs1_msa x_s1_ms 0 10f
cs1_msb xn_s1_ms 0 10f
cs1_msc co_s1_ms 0 2f
vp_w_ms vp_w_ms 0 {vdd}
xw_ms aw lo bw bnw clkw slpw x_w_ms xn_w_ms co_w_ms vp_w_ms 0 mds_xor2
cw_msa x_w_ms 0 10f
cw_msb xn_w_ms 0 10f
cw_msc co_w_ms 0 2f

.meas tran delay_x_dc TRIG v(in1) VAL={0.5*vdd} RISE=1 TARG v(x_dA_dc) VAL={0.5*vdd} RISE=1
.meas tran delay_xn_dc TRIG v(in1) VAL={0.5*vdd} RISE=1 TARG v(xn_dB_dc) VAL={0.5*vdd} RISE=1
.meas tran clko_dc TRIG v(clk1) VAL={0.5*vdd} RISE=1 TARG v(co_dA_dc) VAL={0.5*vdd} RISE=1
.meas tran delay_x_d1 TRIG v(in1) VAL={0.5*vdd} RISE=1 TARG v(x_dA_d1) VAL={0.5*vdd} RISE=1
.meas tran delay_xn_d1 TRIG v(in1) VAL={0.5*vdd} RISE=1 TARG v(xn_dB_d1) VAL={0.5*vdd} RISE=1
.meas tran clko_d1 TRIG v(clk1) VAL={0.5*vdd} RISE=1 TARG v(co_dA_d1) VAL={0.5*vdd} RISE=1
.meas tran delay_x_mp TRIG v(in1) VAL={0.5*vdd} RISE=1 TARG v(x_dA_mp) VAL={0.5*vdd} RISE=1
.meas tran delay_xn_mp TRIG v(in1) VAL={0.5*vdd} RISE=1 TARG v(xn_dB_mp) VAL={0.5*vdd} RISE=1
.meas tran clko_mp TRIG v(clk1) VAL={0.5*vdd} RISE=1 TARG v(co_dA_mp) VAL={0.5*vdd} RISE=1
.meas tran delay_x_ma TRIG v(in1) VAL={0.5*vdd} RISE=1 TARG v(x_dA_ma) VAL={0.5*vdd} RISE=1
.meas tran delay_xn_ma TRIG v(in1) VAL={0.5*vdd} RISE=1 TARG v(xn_dB_ma) VAL={0.5*vdd} RISE=1
.meas tran clko_ma TRIG v(clk1) VAL={0.5*vdd} RISE=1 TARG v(co_dA_ma) VAL={0.5*vdd} RISE=1
.meas tran delay_x_ms TRIG v(in1) VAL={0.5*vdd} RISE=1 TARG v(x_dA_ms) VAL={0.5*vdd} RISE=1
.meas tran delay_xn_ms TRIG v(in1) VAL={0.5*vdd} RISE=1 TARG v(xn_dB_ms) VAL={0.5*vdd} RISE=1
.meas tran clko_ms TRIG v(clk1) VAL={0.5*vdd} RISE=1 TARG v(co_dA_ms) VAL={0.5*vdd} RISE=1
.meas tran entry_s0_X_mp TRIG v(xs0_mp.slb) VAL={0.5*vdd} FALL=1 TARG v(x_s0_mp) VAL={0.9*vdd} RISE=1
.meas tran entrypin_s0_X_mp TRIG v(slp) VAL={0.5*vdd} RISE=1 TARG v(x_s0_mp) VAL={0.9*vdd} RISE=1
.meas tran sb_s0_X_mp FIND v(x_s0_mp) AT=7n
.meas tran entry_s0_X_N_mp TRIG v(xs0_mp.slb) VAL={0.5*vdd} FALL=1 TARG v(xn_s0_mp) VAL={0.9*vdd} RISE=1
.meas tran entrypin_s0_X_N_mp TRIG v(slp) VAL={0.5*vdd} RISE=1 TARG v(xn_s0_mp) VAL={0.9*vdd} RISE=1
.meas tran sb_s0_X_N_mp FIND v(xn_s0_mp) AT=7n
.meas tran sb_s0_d1_mp FIND v(xs0_mp.d1) AT=7n
.meas tran sb_s0_d0_mp FIND v(xs0_mp.d0) AT=7n
.meas tran entry_s1_X_mp TRIG v(xs1_mp.slb) VAL={0.5*vdd} FALL=1 TARG v(x_s1_mp) VAL={0.9*vdd} RISE=1
.meas tran entrypin_s1_X_mp TRIG v(slp) VAL={0.5*vdd} RISE=1 TARG v(x_s1_mp) VAL={0.9*vdd} RISE=1
.meas tran sb_s1_X_mp FIND v(x_s1_mp) AT=7n
.meas tran entry_s1_X_N_mp TRIG v(xs1_mp.slb) VAL={0.5*vdd} FALL=1 TARG v(xn_s1_mp) VAL={0.9*vdd} RISE=1
.meas tran entrypin_s1_X_N_mp TRIG v(slp) VAL={0.5*vdd} RISE=1 TARG v(xn_s1_mp) VAL={0.9*vdd} RISE=1
.meas tran sb_s1_X_N_mp FIND v(xn_s1_mp) AT=7n
.meas tran sb_s1_d1_mp FIND v(xs1_mp.d1) AT=7n
.meas tran sb_s1_d0_mp FIND v(xs1_mp.d0) AT=7n
.meas tran w_standby_X_mp FIND v(x_w_mp) AT=2n
.meas tran w_standby_XN_mp FIND v(xn_w_mp) AT=2n
.meas tran w_eval1_X_min_mp MIN v(x_w_mp) FROM=4.6n TO=5n
.meas tran w_eval1_XN_max_mp MAX v(xn_w_mp) FROM=4.6n TO=5n
.meas tran w_eval2_X_max_mp MAX v(x_w_mp) FROM=6.6n TO=7n
.meas tran w_eval2_XN_min_mp MIN v(xn_w_mp) FROM=6.6n TO=7n
.meas tran entry_s0_X_ma TRIG v(xs0_ma.slb) VAL={0.5*vdd} FALL=1 TARG v(x_s0_ma) VAL={0.9*vdd} RISE=1
.meas tran entrypin_s0_X_ma TRIG v(slp) VAL={0.5*vdd} RISE=1 TARG v(x_s0_ma) VAL={0.9*vdd} RISE=1
.meas tran sb_s0_X_ma FIND v(x_s0_ma) AT=7n
.meas tran entry_s0_X_N_ma TRIG v(xs0_ma.slb) VAL={0.5*vdd} FALL=1 TARG v(xn_s0_ma) VAL={0.9*vdd} RISE=1
.meas tran entrypin_s0_X_N_ma TRIG v(slp) VAL={0.5*vdd} RISE=1 TARG v(xn_s0_ma) VAL={0.9*vdd} RISE=1
.meas tran sb_s0_X_N_ma FIND v(xn_s0_ma) AT=7n
.meas tran sb_s0_d1_ma FIND v(xs0_ma.d1) AT=7n
.meas tran sb_s0_d0_ma FIND v(xs0_ma.d0) AT=7n
.meas tran entry_s1_X_ma TRIG v(xs1_ma.slb) VAL={0.5*vdd} FALL=1 TARG v(x_s1_ma) VAL={0.9*vdd} RISE=1
.meas tran entrypin_s1_X_ma TRIG v(slp) VAL={0.5*vdd} RISE=1 TARG v(x_s1_ma) VAL={0.9*vdd} RISE=1
.meas tran sb_s1_X_ma FIND v(x_s1_ma) AT=7n
.meas tran entry_s1_X_N_ma TRIG v(xs1_ma.slb) VAL={0.5*vdd} FALL=1 TARG v(xn_s1_ma) VAL={0.9*vdd} RISE=1
.meas tran entrypin_s1_X_N_ma TRIG v(slp) VAL={0.5*vdd} RISE=1 TARG v(xn_s1_ma) VAL={0.9*vdd} RISE=1
.meas tran sb_s1_X_N_ma FIND v(xn_s1_ma) AT=7n
.meas tran sb_s1_d1_ma FIND v(xs1_ma.d1) AT=7n
.meas tran sb_s1_d0_ma FIND v(xs1_ma.d0) AT=7n
.meas tran w_standby_X_ma FIND v(x_w_ma) AT=2n
.meas tran w_standby_XN_ma FIND v(xn_w_ma) AT=2n
.meas tran w_eval1_X_min_ma MIN v(x_w_ma) FROM=4.6n TO=5n
.meas tran w_eval1_XN_max_ma MAX v(xn_w_ma) FROM=4.6n TO=5n
.meas tran w_eval2_X_max_ma MAX v(x_w_ma) FROM=6.6n TO=7n
.meas tran w_eval2_XN_min_ma MIN v(xn_w_ma) FROM=6.6n TO=7n
.meas tran entry_s0_X_ms TRIG v(xs0_ms.slb) VAL={0.5*vdd} FALL=1 TARG v(x_s0_ms) VAL={0.9*vdd} RISE=1
.meas tran entrypin_s0_X_ms TRIG v(slp) VAL={0.5*vdd} RISE=1 TARG v(x_s0_ms) VAL={0.9*vdd} RISE=1
.meas tran sb_s0_X_ms FIND v(x_s0_ms) AT=7n
.meas tran entry_s0_X_N_ms TRIG v(xs0_ms.slb) VAL={0.5*vdd} FALL=1 TARG v(xn_s0_ms) VAL={0.9*vdd} RISE=1
.meas tran entrypin_s0_X_N_ms TRIG v(slp) VAL={0.5*vdd} RISE=1 TARG v(xn_s0_ms) VAL={0.9*vdd} RISE=1
.meas tran sb_s0_X_N_ms FIND v(xn_s0_ms) AT=7n
.meas tran sb_s0_d1_ms FIND v(xs0_ms.d1) AT=7n
.meas tran sb_s0_d0_ms FIND v(xs0_ms.d0) AT=7n
.meas tran entry_s1_X_ms TRIG v(xs1_ms.slb) VAL={0.5*vdd} FALL=1 TARG v(x_s1_ms) VAL={0.9*vdd} RISE=1
.meas tran entrypin_s1_X_ms TRIG v(slp) VAL={0.5*vdd} RISE=1 TARG v(x_s1_ms) VAL={0.9*vdd} RISE=1
.meas tran sb_s1_X_ms FIND v(x_s1_ms) AT=7n
.meas tran entry_s1_X_N_ms TRIG v(xs1_ms.slb) VAL={0.5*vdd} FALL=1 TARG v(xn_s1_ms) VAL={0.9*vdd} RISE=1
.meas tran entrypin_s1_X_N_ms TRIG v(slp) VAL={0.5*vdd} RISE=1 TARG v(xn_s1_ms) VAL={0.9*vdd} RISE=1
.meas tran sb_s1_X_N_ms FIND v(xn_s1_ms) AT=7n
.meas tran sb_s1_d1_ms FIND v(xs1_ms.d1) AT=7n
.meas tran sb_s1_d0_ms FIND v(xs1_ms.d0) AT=7n
.meas tran w_standby_X_ms FIND v(x_w_ms) AT=2n
.meas tran w_standby_XN_ms FIND v(xn_w_ms) AT=2n
.meas tran w_eval1_X_min_ms MIN v(x_w_ms) FROM=4.6n TO=5n
.meas tran w_eval1_XN_max_ms MAX v(xn_w_ms) FROM=4.6n TO=5n
.meas tran w_eval2_X_max_ms MAX v(x_w_ms) FROM=6.6n TO=7n
.meas tran w_eval2_XN_min_ms MIN v(xn_w_ms) FROM=6.6n TO=7n

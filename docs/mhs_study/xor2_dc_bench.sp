* xor2_dc_bench.sp -- DC instances, included by xor2_dc_<corner>.sp (needs .param vdd).
* Cells (xor2_cells.sp): dc = DCVS (reference: same devices, no sleep), d1 = DCVS-1Vt (every
* device low-Vt), mp = MDDCVS-P (the paper literally), ma = MDDCVS-A (lvt sleep NMOS),
* ms = MDDCVS-S (standard-Vt sleep NMOS).
* l00 l10 l11  CLK = VDD, inputs all low / A, B_N high / A, B high; SLEEP = VDD for mp, ma (standby),
*              SLEEP = 0 for dc, d1 (their only idle state; l00 started with both rails high)
* n            active precharged state waiting in evaluate: CLK = VDD, SLEEP = 0, inputs all low, both
*              rails started high (op; neither cross-coupled keeper is on, the rails settle on leakage)
* nv           noise margin as the paper defines it for DCVS: A = B_N = VDD (d1 discharged, so QK0
*              holds d0), vnm on A_N and B (the inputs that must stay low), d0 started high;
*              the input voltage at which d0 = 0.9 VDD
* ck           I3 + I4 alone at CLK = VDD (their leakage, carried by every stage)

vlo lo 0 0
vhi hi 0 {vdd}
vnm nm 0 0
vp_l00_dc vp_l00_dc 0 {vdd}
xl00_dc lo lo lo lo hi lo x_l00_dc xn_l00_dc co_l00_dc vp_l00_dc 0 dcvs_xor2
cl00_dca x_l00_dc 0 10f
cl00_dcb xn_l00_dc 0 10f
cl00_dcc co_l00_dc 0 2f
.nodeset v(xl00_dc.d1)={vdd} v(xl00_dc.d0)={vdd}
vp_l10_dc vp_l10_dc 0 {vdd}
xl10_dc hi lo lo hi hi lo x_l10_dc xn_l10_dc co_l10_dc vp_l10_dc 0 dcvs_xor2
cl10_dca x_l10_dc 0 10f
cl10_dcb xn_l10_dc 0 10f
cl10_dcc co_l10_dc 0 2f
vp_l11_dc vp_l11_dc 0 {vdd}
xl11_dc hi lo hi lo hi lo x_l11_dc xn_l11_dc co_l11_dc vp_l11_dc 0 dcvs_xor2
cl11_dca x_l11_dc 0 10f
cl11_dcb xn_l11_dc 0 10f
cl11_dcc co_l11_dc 0 2f
vp_n_dc vp_n_dc 0 {vdd}
xn_dc lo lo lo lo hi lo x_n_dc xn_n_dc co_n_dc vp_n_dc 0 dcvs_xor2
cn_dca x_n_dc 0 10f
cn_dcb xn_n_dc 0 10f
cn_dcc co_n_dc 0 2f
.nodeset v(xn_dc.d1)={vdd} v(xn_dc.d0)={vdd} v(x_n_dc)=0 v(xn_n_dc)=0
vp_nv_dc vp_nv_dc 0 {vdd}
xnv_dc hi nm nm hi hi lo x_nv_dc xn_nv_dc co_nv_dc vp_nv_dc 0 dcvs_xor2
cnv_dca x_nv_dc 0 10f
cnv_dcb xn_nv_dc 0 10f
cnv_dcc co_nv_dc 0 2f
.nodeset v(xnv_dc.d0)={vdd} v(xnv_dc.d1)=0
vp_l00_d1 vp_l00_d1 0 {vdd}
xl00_d1 lo lo lo lo hi lo x_l00_d1 xn_l00_d1 co_l00_d1 vp_l00_d1 0 dcvs1_xor2
cl00_d1a x_l00_d1 0 10f
cl00_d1b xn_l00_d1 0 10f
cl00_d1c co_l00_d1 0 2f
.nodeset v(xl00_d1.d1)={vdd} v(xl00_d1.d0)={vdd}
vp_l10_d1 vp_l10_d1 0 {vdd}
xl10_d1 hi lo lo hi hi lo x_l10_d1 xn_l10_d1 co_l10_d1 vp_l10_d1 0 dcvs1_xor2
cl10_d1a x_l10_d1 0 10f
cl10_d1b xn_l10_d1 0 10f
cl10_d1c co_l10_d1 0 2f
vp_l11_d1 vp_l11_d1 0 {vdd}
xl11_d1 hi lo hi lo hi lo x_l11_d1 xn_l11_d1 co_l11_d1 vp_l11_d1 0 dcvs1_xor2
cl11_d1a x_l11_d1 0 10f
cl11_d1b xn_l11_d1 0 10f
cl11_d1c co_l11_d1 0 2f
vp_n_d1 vp_n_d1 0 {vdd}
xn_d1 lo lo lo lo hi lo x_n_d1 xn_n_d1 co_n_d1 vp_n_d1 0 dcvs1_xor2
cn_d1a x_n_d1 0 10f
cn_d1b xn_n_d1 0 10f
cn_d1c co_n_d1 0 2f
.nodeset v(xn_d1.d1)={vdd} v(xn_d1.d0)={vdd} v(x_n_d1)=0 v(xn_n_d1)=0
vp_nv_d1 vp_nv_d1 0 {vdd}
xnv_d1 hi nm nm hi hi lo x_nv_d1 xn_nv_d1 co_nv_d1 vp_nv_d1 0 dcvs1_xor2
cnv_d1a x_nv_d1 0 10f
cnv_d1b xn_nv_d1 0 10f
cnv_d1c co_nv_d1 0 2f
.nodeset v(xnv_d1.d0)={vdd} v(xnv_d1.d1)=0
vp_l00_mp vp_l00_mp 0 {vdd}
xl00_mp lo lo lo lo hi hi x_l00_mp xn_l00_mp co_l00_mp vp_l00_mp 0 mdp_xor2
cl00_mpa x_l00_mp 0 10f
cl00_mpb xn_l00_mp 0 10f
cl00_mpc co_l00_mp 0 2f
vp_l10_mp vp_l10_mp 0 {vdd}
xl10_mp hi lo lo hi hi hi x_l10_mp xn_l10_mp co_l10_mp vp_l10_mp 0 mdp_xor2
cl10_mpa x_l10_mp 0 10f
cl10_mpb xn_l10_mp 0 10f
cl10_mpc co_l10_mp 0 2f
vp_l11_mp vp_l11_mp 0 {vdd}
xl11_mp hi lo hi lo hi hi x_l11_mp xn_l11_mp co_l11_mp vp_l11_mp 0 mdp_xor2
cl11_mpa x_l11_mp 0 10f
cl11_mpb xn_l11_mp 0 10f
cl11_mpc co_l11_mp 0 2f
vp_n_mp vp_n_mp 0 {vdd}
xn_mp lo lo lo lo hi lo x_n_mp xn_n_mp co_n_mp vp_n_mp 0 mdp_xor2
cn_mpa x_n_mp 0 10f
cn_mpb xn_n_mp 0 10f
cn_mpc co_n_mp 0 2f
.nodeset v(xn_mp.d1)={vdd} v(xn_mp.d0)={vdd} v(x_n_mp)=0 v(xn_n_mp)=0
vp_nv_mp vp_nv_mp 0 {vdd}
xnv_mp hi nm nm hi hi lo x_nv_mp xn_nv_mp co_nv_mp vp_nv_mp 0 mdp_xor2
cnv_mpa x_nv_mp 0 10f
cnv_mpb xn_nv_mp 0 10f
cnv_mpc co_nv_mp 0 2f
.nodeset v(xnv_mp.d0)={vdd} v(xnv_mp.d1)=0
vp_l00_ma vp_l00_ma 0 {vdd}
xl00_ma lo lo lo lo hi hi x_l00_ma xn_l00_ma co_l00_ma vp_l00_ma 0 mda_xor2
cl00_maa x_l00_ma 0 10f
cl00_mab xn_l00_ma 0 10f
cl00_mac co_l00_ma 0 2f
vp_l10_ma vp_l10_ma 0 {vdd}
xl10_ma hi lo lo hi hi hi x_l10_ma xn_l10_ma co_l10_ma vp_l10_ma 0 mda_xor2
cl10_maa x_l10_ma 0 10f
cl10_mab xn_l10_ma 0 10f
cl10_mac co_l10_ma 0 2f
vp_l11_ma vp_l11_ma 0 {vdd}
xl11_ma hi lo hi lo hi hi x_l11_ma xn_l11_ma co_l11_ma vp_l11_ma 0 mda_xor2
cl11_maa x_l11_ma 0 10f
cl11_mab xn_l11_ma 0 10f
cl11_mac co_l11_ma 0 2f
vp_n_ma vp_n_ma 0 {vdd}
xn_ma lo lo lo lo hi lo x_n_ma xn_n_ma co_n_ma vp_n_ma 0 mda_xor2
cn_maa x_n_ma 0 10f
cn_mab xn_n_ma 0 10f
cn_mac co_n_ma 0 2f
.nodeset v(xn_ma.d1)={vdd} v(xn_ma.d0)={vdd} v(x_n_ma)=0 v(xn_n_ma)=0
vp_nv_ma vp_nv_ma 0 {vdd}
xnv_ma hi nm nm hi hi lo x_nv_ma xn_nv_ma co_nv_ma vp_nv_ma 0 mda_xor2
cnv_maa x_nv_ma 0 10f
cnv_mab xn_nv_ma 0 10f
cnv_mac co_nv_ma 0 2f
.nodeset v(xnv_ma.d0)={vdd} v(xnv_ma.d1)=0
vp_l00_ms vp_l00_ms 0 {vdd}
xl00_ms lo lo lo lo hi hi x_l00_ms xn_l00_ms co_l00_ms vp_l00_ms 0 mds_xor2
cl00_msa x_l00_ms 0 10f
cl00_msb xn_l00_ms 0 10f
cl00_msc co_l00_ms 0 2f
vp_l10_ms vp_l10_ms 0 {vdd}
xl10_ms hi lo lo hi hi hi x_l10_ms xn_l10_ms co_l10_ms vp_l10_ms 0 mds_xor2
cl10_msa x_l10_ms 0 10f
cl10_msb xn_l10_ms 0 10f
cl10_msc co_l10_ms 0 2f
vp_l11_ms vp_l11_ms 0 {vdd}
xl11_ms hi lo hi lo hi hi x_l11_ms xn_l11_ms co_l11_ms vp_l11_ms 0 mds_xor2
cl11_msa x_l11_ms 0 10f
cl11_msb xn_l11_ms 0 10f
cl11_msc co_l11_ms 0 2f
vp_n_ms vp_n_ms 0 {vdd}
xn_ms lo lo lo lo hi lo x_n_ms xn_n_ms co_n_ms vp_n_ms 0 mds_xor2
cn_msa x_n_ms 0 10f
cn_msb xn_n_ms 0 10f
cn_msc co_n_ms 0 2f
.nodeset v(xn_ms.d1)={vdd} v(xn_ms.d0)={vdd} v(x_n_ms)=0 v(xn_n_ms)=0
vp_nv_ms vp_nv_ms 0 {vdd}
xnv_ms hi nm nm hi hi lo x_nv_ms xn_nv_ms co_nv_ms vp_nv_ms 0 mds_xor2
cnv_msa x_nv_ms 0 10f
cnv_msb xn_nv_ms 0 10f
cnv_msc co_nv_ms 0 2f
.nodeset v(xnv_ms.d0)={vdd} v(xnv_ms.d1)=0
vp_ck vp_ck 0 {vdd}
xck hi co_ck vp_ck 0 clkdly
cck co_ck 0 2f

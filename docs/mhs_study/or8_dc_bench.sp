* or8_dc_bench.sp -- DC instances, included by or8_dc_<corner>.sp (needs .param vdd).
* Cells (or8_cells.sp): hs = HS OR8 x1 (reference), mp = MHS-P (the paper literally),
* mk = MHS-K (minimum sleep NMOS), ma = MHS-A (recommended), mb = MHS-B (MHS-A with lvt PMOS).
* lsl, lsh  standby (op): CLK = CLKD = SLEEP = VDD, inputs all low / all high (MHS cells)
* leh       active evaluate-high (op): CLK = CLKD = VDD, SLEEP = 0, inputs all high
* n         noise margin: vnm on all 8 inputs, CLK = CLKD = VDD, SLEEP = 0, dyn started high;
*           at vnm = 0 (op) this is the active evaluate-low state (HS: the single-Vt reference state)

vlo lo 0 0
vhi hi 0 {vdd}
vnm nm 0 0
vp_leh_hs vp_leh_hs 0 {vdd}
xleh_hs hi hi hi hi hi hi hi hi hi hi lo x_leh_hs vp_leh_hs 0 hs_or8
cleh_hs x_leh_hs 0 10f
vp_n_hs vp_n_hs 0 {vdd}
xn_hs nm nm nm nm nm nm nm nm hi hi lo x_n_hs vp_n_hs 0 hs_or8
cn_hs x_n_hs 0 10f
.nodeset v(xn_hs.dyn)={vdd} v(x_n_hs)=0 v(xn_hs.kg)=0
vp_lsl_mp vp_lsl_mp 0 {vdd}
xlsl_mp lo lo lo lo lo lo lo lo hi hi hi x_lsl_mp vp_lsl_mp 0 mhsp_or8
clsl_mp x_lsl_mp 0 10f
vp_lsh_mp vp_lsh_mp 0 {vdd}
xlsh_mp hi hi hi hi hi hi hi hi hi hi hi x_lsh_mp vp_lsh_mp 0 mhsp_or8
clsh_mp x_lsh_mp 0 10f
vp_leh_mp vp_leh_mp 0 {vdd}
xleh_mp hi hi hi hi hi hi hi hi hi hi lo x_leh_mp vp_leh_mp 0 mhsp_or8
cleh_mp x_leh_mp 0 10f
vp_n_mp vp_n_mp 0 {vdd}
xn_mp nm nm nm nm nm nm nm nm hi hi lo x_n_mp vp_n_mp 0 mhsp_or8
cn_mp x_n_mp 0 10f
.nodeset v(xn_mp.dyn)={vdd} v(x_n_mp)=0 v(xn_mp.kg)=0
vp_lsl_mk vp_lsl_mk 0 {vdd}
xlsl_mk lo lo lo lo lo lo lo lo hi hi hi x_lsl_mk vp_lsl_mk 0 mhsk_or8
clsl_mk x_lsl_mk 0 10f
vp_lsh_mk vp_lsh_mk 0 {vdd}
xlsh_mk hi hi hi hi hi hi hi hi hi hi hi x_lsh_mk vp_lsh_mk 0 mhsk_or8
clsh_mk x_lsh_mk 0 10f
vp_leh_mk vp_leh_mk 0 {vdd}
xleh_mk hi hi hi hi hi hi hi hi hi hi lo x_leh_mk vp_leh_mk 0 mhsk_or8
cleh_mk x_leh_mk 0 10f
vp_n_mk vp_n_mk 0 {vdd}
xn_mk nm nm nm nm nm nm nm nm hi hi lo x_n_mk vp_n_mk 0 mhsk_or8
cn_mk x_n_mk 0 10f
.nodeset v(xn_mk.dyn)={vdd} v(x_n_mk)=0 v(xn_mk.kg)=0
vp_lsl_ma vp_lsl_ma 0 {vdd}
xlsl_ma lo lo lo lo lo lo lo lo hi hi hi x_lsl_ma vp_lsl_ma 0 mhsa_or8
clsl_ma x_lsl_ma 0 10f
vp_lsh_ma vp_lsh_ma 0 {vdd}
xlsh_ma hi hi hi hi hi hi hi hi hi hi hi x_lsh_ma vp_lsh_ma 0 mhsa_or8
clsh_ma x_lsh_ma 0 10f
vp_leh_ma vp_leh_ma 0 {vdd}
xleh_ma hi hi hi hi hi hi hi hi hi hi lo x_leh_ma vp_leh_ma 0 mhsa_or8
cleh_ma x_leh_ma 0 10f
vp_n_ma vp_n_ma 0 {vdd}
xn_ma nm nm nm nm nm nm nm nm hi hi lo x_n_ma vp_n_ma 0 mhsa_or8
cn_ma x_n_ma 0 10f
.nodeset v(xn_ma.dyn)={vdd} v(x_n_ma)=0 v(xn_ma.kg)=0
vp_lsl_mb vp_lsl_mb 0 {vdd}
xlsl_mb lo lo lo lo lo lo lo lo hi hi hi x_lsl_mb vp_lsl_mb 0 mhsb_or8
clsl_mb x_lsl_mb 0 10f
vp_lsh_mb vp_lsh_mb 0 {vdd}
xlsh_mb hi hi hi hi hi hi hi hi hi hi hi x_lsh_mb vp_lsh_mb 0 mhsb_or8
clsh_mb x_lsh_mb 0 10f
vp_leh_mb vp_leh_mb 0 {vdd}
xleh_mb hi hi hi hi hi hi hi hi hi hi lo x_leh_mb vp_leh_mb 0 mhsb_or8
cleh_mb x_leh_mb 0 10f
vp_n_mb vp_n_mb 0 {vdd}
xn_mb nm nm nm nm nm nm nm nm hi hi lo x_n_mb vp_n_mb 0 mhsb_or8
cn_mb x_n_mb 0 10f
.nodeset v(xn_mb.dyn)={vdd} v(x_n_mb)=0 v(xn_mb.kg)=0

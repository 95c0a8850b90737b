* headroom: every npn13G2 of every cell at four static input states, clocks through emitter followers; tail currents, output levels and power

* one stand-in reference per cell, as the fixture of the logic check
.subckt reference vbt vee
Vswing nswing 0 -0.3
XRLREF 0 nswing vee rppd w=1u l=2.065u b=0
FREF 0 vbt Vswing 1
XQREF vbt vbt nref vee npn13G2 Nx=1
XREREF nref vee vee rppd w=1u l=3.62u b=0
.ends

* L1 to L2 through an npn13G2 follower, so L2 follows the temperature
.subckt follower in out vee
XQF 0 in out vee npn13G2 Nx=1
Isink out vee 0.5m
.ends

Vee vee 0 dc {-vdd}
Vd d 0 dc 0
Vdn dn 0 dc -0.3
Vckin ckin 0 dc 0
Vckinn ckinn 0 dc -0.3
Xf ckin ck vee follower
Xfn ckinn ckn vee follower

Xr1 vbt1 vee reference
Vee1 vee1 0 dc {-vdd}
X1 d dn ck ckn q1 qn1 vbt1 0 vee1 cml_lat_nx1_i0p5
Xr2 vbt2 vee reference
Vee2 vee2 0 dc {-vdd}
X2 d dn ck ckn q2 qn2 vbt2 0 vee2 cml_lat_nx1_i1p5
Xr3 vbt3 vee reference
Vee3 vee3 0 dc {-vdd}
X3 d dn ck ckn q3 qn3 vbt3 0 vee3 cml_lat_dup_nx1_i0p5
Xr4 vbt4 vee reference
Vee4 vee4 0 dc {-vdd}
X4 d dn ck ckn q4 qn4 vbt4 0 vee4 cml_lat_dup_nx1_i1p5
Xr5 vbt5 vee reference
Vee5 vee5 0 dc {-vdd}
X5 d dn ck ckn q5 qn5 vbt5 0 vee5 cml_dff_dup_nx1_i0p5
Xr6 vbt6 vee reference
Vee6 vee6 0 dc {-vdd}
X6 d dn ck ckn q6 qn6 vbt6 0 vee6 cml_dff_dup_nx1_i1p5

* tail currents as a share of the nominal Itail
.save all @q.x1.xq7.qnpn13g2[ic] @q.x2.xq7.qnpn13g2[ic] @q.x3.xqt1.qnpn13g2[ic] @q.x3.xqt2.qnpn13g2[ic] @q.x4.xqt1.qnpn13g2[ic] @q.x4.xqt2.qnpn13g2[ic] @q.x5.xqmt1.qnpn13g2[ic]
.save @q.x5.xqmt2.qnpn13g2[ic] @q.x5.xqst1.qnpn13g2[ic] @q.x5.xqst2.qnpn13g2[ic] @q.x6.xqmt1.qnpn13g2[ic] @q.x6.xqmt2.qnpn13g2[ic] @q.x6.xqst1.qnpn13g2[ic] @q.x6.xqst2.qnpn13g2[ic]

.control
set num_threads=1
set filetype=ascii
op
write state_d1_ck1.raw all
* supply power of each cell, its reference left out
let power1 = abs(v(vee1) * i(vee1)) * 1000
echo "power_mw_cml_lat_nx1_i0p5 = $&power1"
let power2 = abs(v(vee2) * i(vee2)) * 1000
echo "power_mw_cml_lat_nx1_i1p5 = $&power2"
let power3 = abs(v(vee3) * i(vee3)) * 1000
echo "power_mw_cml_lat_dup_nx1_i0p5 = $&power3"
let power4 = abs(v(vee4) * i(vee4)) * 1000
echo "power_mw_cml_lat_dup_nx1_i1p5 = $&power4"
let power5 = abs(v(vee5) * i(vee5)) * 1000
echo "power_mw_cml_dff_dup_nx1_i0p5 = $&power5"
let power6 = abs(v(vee6) * i(vee6)) * 1000
echo "power_mw_cml_dff_dup_nx1_i1p5 = $&power6"
let t1_xq7 = @q.x1.xq7.qnpn13g2[ic] / 0.0005
echo "tail_ratio = $&t1_xq7"
echo "tail_ratio_cml_lat_nx1_i0p5_q7 = $&t1_xq7"
let t2_xq7 = @q.x2.xq7.qnpn13g2[ic] / 0.0015
echo "tail_ratio = $&t2_xq7"
echo "tail_ratio_cml_lat_nx1_i1p5_q7 = $&t2_xq7"
let t3_xqt1 = @q.x3.xqt1.qnpn13g2[ic] / 0.0005
echo "tail_ratio = $&t3_xqt1"
echo "tail_ratio_cml_lat_dup_nx1_i0p5_qt1 = $&t3_xqt1"
let t3_xqt2 = @q.x3.xqt2.qnpn13g2[ic] / 0.0005
echo "tail_ratio = $&t3_xqt2"
echo "tail_ratio_cml_lat_dup_nx1_i0p5_qt2 = $&t3_xqt2"
let t4_xqt1 = @q.x4.xqt1.qnpn13g2[ic] / 0.0015
echo "tail_ratio = $&t4_xqt1"
echo "tail_ratio_cml_lat_dup_nx1_i1p5_qt1 = $&t4_xqt1"
let t4_xqt2 = @q.x4.xqt2.qnpn13g2[ic] / 0.0015
echo "tail_ratio = $&t4_xqt2"
echo "tail_ratio_cml_lat_dup_nx1_i1p5_qt2 = $&t4_xqt2"
let t5_xqmt1 = @q.x5.xqmt1.qnpn13g2[ic] / 0.0005
echo "tail_ratio = $&t5_xqmt1"
echo "tail_ratio_cml_dff_dup_nx1_i0p5_qmt1 = $&t5_xqmt1"
let t5_xqmt2 = @q.x5.xqmt2.qnpn13g2[ic] / 0.0005
echo "tail_ratio = $&t5_xqmt2"
echo "tail_ratio_cml_dff_dup_nx1_i0p5_qmt2 = $&t5_xqmt2"
let t5_xqst1 = @q.x5.xqst1.qnpn13g2[ic] / 0.0005
echo "tail_ratio = $&t5_xqst1"
echo "tail_ratio_cml_dff_dup_nx1_i0p5_qst1 = $&t5_xqst1"
let t5_xqst2 = @q.x5.xqst2.qnpn13g2[ic] / 0.0005
echo "tail_ratio = $&t5_xqst2"
echo "tail_ratio_cml_dff_dup_nx1_i0p5_qst2 = $&t5_xqst2"
let t6_xqmt1 = @q.x6.xqmt1.qnpn13g2[ic] / 0.0015
echo "tail_ratio = $&t6_xqmt1"
echo "tail_ratio_cml_dff_dup_nx1_i1p5_qmt1 = $&t6_xqmt1"
let t6_xqmt2 = @q.x6.xqmt2.qnpn13g2[ic] / 0.0015
echo "tail_ratio = $&t6_xqmt2"
echo "tail_ratio_cml_dff_dup_nx1_i1p5_qmt2 = $&t6_xqmt2"
let t6_xqst1 = @q.x6.xqst1.qnpn13g2[ic] / 0.0015
echo "tail_ratio = $&t6_xqst1"
echo "tail_ratio_cml_dff_dup_nx1_i1p5_qst1 = $&t6_xqst1"
let t6_xqst2 = @q.x6.xqst2.qnpn13g2[ic] / 0.0015
echo "tail_ratio = $&t6_xqst2"
echo "tail_ratio_cml_dff_dup_nx1_i1p5_qst2 = $&t6_xqst2"
alter vd dc=-0.3
alter vdn dc=0
op
write state_d0_ck1.raw all
alter vckin dc=-0.3
alter vckinn dc=0
op
write state_d0_ck0.raw all
alter vd dc=0
alter vdn dc=-0.3
op
write state_d1_ck0.raw all
.endc
.end

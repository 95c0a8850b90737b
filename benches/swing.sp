* swing: Q and Q_N of every cell in clocked use with D alternating at {rate} Gbit/s, each loaded by a clocked cml_dff_dup input and a route load

* route load stated per drive, beside one cml_dff_dup input
.param rate=6 cload05=10f cload15=50f tbit={1n / rate}

* one stand-in reference per cell, as the fixture of the logic check
.subckt reference vbt vee
Vswing nswing 0 -0.3
XRLREF 0 nswing vee rppd w=1u l=2.065u b=0
FREF 0 vbt Vswing 1
XQREF vbt vbt nref vee npn13G2 Nx=1
XREREF nref vee vee rppd w=1u l=3.62u b=0
.ends

Vee vee 0 dc {-vdd}
Vrate rate 0 dc {rate}

* one clock at the bit rate for every cell; each latch is the slave of a
* master-slave pair and each load is the next flip-flop of a register
Vck ck 0 pulse({-0.3 - vbe} {-vbe} {tbit / 2} 15p 15p {tbit / 2 - 15p} {tbit})
Vckn ckn 0 pulse({-vbe} {-0.3 - vbe} {tbit / 2} 15p 15p {tbit / 2 - 15p} {tbit})

* data 1010 at L1, each bit starting with the clock's falling edge
Vd d 0 pulse(0 -0.3 0 15p 15p {tbit - 15p} {2 * tbit})
Vdn dn 0 pulse(-0.3 0 0 15p 15p {tbit - 15p} {2 * tbit})

Xrm1 vbtm1 vee reference
Xm1 d dn ckn ck mq1 mqn1 vbtm1 0 vee cml_lat_nx1_i0p5
Xr1 vbt1 vee reference
X1 mq1 mqn1 ck ckn q1 qn1 vbt1 0 vee cml_lat_nx1_i0p5
Xrl1 vbtl1 vee reference
Xl1 q1 qn1 ck ckn lq1 lqn1 vbtl1 0 vee cml_dff_dup_nx1_i0p5
Cq1 q1 0 {cload05}
Cqn1 qn1 0 {cload05}

Xrm2 vbtm2 vee reference
Xm2 d dn ckn ck mq2 mqn2 vbtm2 0 vee cml_lat_nx1_i1p5
Xr2 vbt2 vee reference
X2 mq2 mqn2 ck ckn q2 qn2 vbt2 0 vee cml_lat_nx1_i1p5
Xrl2 vbtl2 vee reference
Xl2 q2 qn2 ck ckn lq2 lqn2 vbtl2 0 vee cml_dff_dup_nx1_i1p5
Cq2 q2 0 {cload15}
Cqn2 qn2 0 {cload15}

Xrm3 vbtm3 vee reference
Xm3 d dn ckn ck mq3 mqn3 vbtm3 0 vee cml_lat_dup_nx1_i0p5
Xr3 vbt3 vee reference
X3 mq3 mqn3 ck ckn q3 qn3 vbt3 0 vee cml_lat_dup_nx1_i0p5
Xrl3 vbtl3 vee reference
Xl3 q3 qn3 ck ckn lq3 lqn3 vbtl3 0 vee cml_dff_dup_nx1_i0p5
Cq3 q3 0 {cload05}
Cqn3 qn3 0 {cload05}

Xrm4 vbtm4 vee reference
Xm4 d dn ckn ck mq4 mqn4 vbtm4 0 vee cml_lat_dup_nx1_i1p5
Xr4 vbt4 vee reference
X4 mq4 mqn4 ck ckn q4 qn4 vbt4 0 vee cml_lat_dup_nx1_i1p5
Xrl4 vbtl4 vee reference
Xl4 q4 qn4 ck ckn lq4 lqn4 vbtl4 0 vee cml_dff_dup_nx1_i1p5
Cq4 q4 0 {cload15}
Cqn4 qn4 0 {cload15}

Xr5 vbt5 vee reference
X5 d dn ck ckn q5 qn5 vbt5 0 vee cml_dff_dup_nx1_i0p5
Xrl5 vbtl5 vee reference
Xl5 q5 qn5 ck ckn lq5 lqn5 vbtl5 0 vee cml_dff_dup_nx1_i0p5
Cq5 q5 0 {cload05}
Cqn5 qn5 0 {cload05}

Xr6 vbt6 vee reference
X6 d dn ck ckn q6 qn6 vbt6 0 vee cml_dff_dup_nx1_i1p5
Xrl6 vbtl6 vee reference
Xl6 q6 qn6 ck ckn lq6 lqn6 vbtl6 0 vee cml_dff_dup_nx1_i1p5
Cq6 q6 0 {cload15}
Cqn6 qn6 0 {cload15}

.tran 1p {13 * tbit}

.control
set num_threads=1
option method=gear
run
* levels before the rising edges that end bits 11 and 12, where each load stores
let tbit = 1e-9 / v(rate)[0]
let late = 11.5 * tbit - 2e-12
let later = 12.5 * tbit - 2e-12
meas tran a_q1 find v(q1) at=$&late
meas tran b_q1 find v(q1) at=$&later
let swing_q1 = abs(a_q1 - b_q1)
echo "swing = $&swing_q1"
echo "swing_cml_lat_nx1_i0p5_q = $&swing_q1"
meas tran a_qn1 find v(qn1) at=$&late
meas tran b_qn1 find v(qn1) at=$&later
let swing_qn1 = abs(a_qn1 - b_qn1)
echo "swing = $&swing_qn1"
echo "swing_cml_lat_nx1_i0p5_q_n = $&swing_qn1"
meas tran a_q2 find v(q2) at=$&late
meas tran b_q2 find v(q2) at=$&later
let swing_q2 = abs(a_q2 - b_q2)
echo "swing = $&swing_q2"
echo "swing_cml_lat_nx1_i1p5_q = $&swing_q2"
meas tran a_qn2 find v(qn2) at=$&late
meas tran b_qn2 find v(qn2) at=$&later
let swing_qn2 = abs(a_qn2 - b_qn2)
echo "swing = $&swing_qn2"
echo "swing_cml_lat_nx1_i1p5_q_n = $&swing_qn2"
meas tran a_q3 find v(q3) at=$&late
meas tran b_q3 find v(q3) at=$&later
let swing_q3 = abs(a_q3 - b_q3)
echo "swing = $&swing_q3"
echo "swing_cml_lat_dup_nx1_i0p5_q = $&swing_q3"
meas tran a_qn3 find v(qn3) at=$&late
meas tran b_qn3 find v(qn3) at=$&later
let swing_qn3 = abs(a_qn3 - b_qn3)
echo "swing = $&swing_qn3"
echo "swing_cml_lat_dup_nx1_i0p5_q_n = $&swing_qn3"
meas tran a_q4 find v(q4) at=$&late
meas tran b_q4 find v(q4) at=$&later
let swing_q4 = abs(a_q4 - b_q4)
echo "swing = $&swing_q4"
echo "swing_cml_lat_dup_nx1_i1p5_q = $&swing_q4"
meas tran a_qn4 find v(qn4) at=$&late
meas tran b_qn4 find v(qn4) at=$&later
let swing_qn4 = abs(a_qn4 - b_qn4)
echo "swing = $&swing_qn4"
echo "swing_cml_lat_dup_nx1_i1p5_q_n = $&swing_qn4"
meas tran a_q5 find v(q5) at=$&late
meas tran b_q5 find v(q5) at=$&later
let swing_q5 = abs(a_q5 - b_q5)
echo "swing = $&swing_q5"
echo "swing_cml_dff_dup_nx1_i0p5_q = $&swing_q5"
meas tran a_qn5 find v(qn5) at=$&late
meas tran b_qn5 find v(qn5) at=$&later
let swing_qn5 = abs(a_qn5 - b_qn5)
echo "swing = $&swing_qn5"
echo "swing_cml_dff_dup_nx1_i0p5_q_n = $&swing_qn5"
meas tran a_q6 find v(q6) at=$&late
meas tran b_q6 find v(q6) at=$&later
let swing_q6 = abs(a_q6 - b_q6)
echo "swing = $&swing_q6"
echo "swing_cml_dff_dup_nx1_i1p5_q = $&swing_q6"
meas tran a_qn6 find v(qn6) at=$&late
meas tran b_qn6 find v(qn6) at=$&later
let swing_qn6 = abs(a_qn6 - b_qn6)
echo "swing = $&swing_qn6"
echo "swing_cml_dff_dup_nx1_i1p5_q_n = $&swing_qn6"
.endc
.end

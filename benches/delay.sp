* delay: CK-to-Q of every cell at the 50 % differential crossing, Q rising and Q falling

.param cload05=10f cload15=50f tck=1n

* one stand-in reference per cell, as the fixture of the logic check
.subckt reference vbt vee
Vswing nswing 0 -0.3
XRLREF 0 nswing vee rppd w=1u l=2.065u b=0
FREF 0 vbt Vswing 1
XQREF vbt vbt nref vee npn13G2 Nx=1
XREREF nref vee vee rppd w=1u l=3.62u b=0
.ends

Vee vee 0 dc {-vdd}
Vperiod period 0 dc {tck}

* clock rises at 0.5, 1.5, 2.5 ... tck; loads' masters transparent
Vhigh ckhigh 0 dc {-vbe}
Vlow cklow 0 dc {-0.3 - vbe}
Vck ck 0 pulse({-0.3 - vbe} {-vbe} {tck / 2} 15p 15p {tck / 2 - 15p} {tck})
Vckn ckn 0 pulse({-vbe} {-0.3 - vbe} {tck / 2} 15p 15p {tck / 2 - 15p} {tck})

* data changes a quarter period after each falling clock edge, while the latches hold
Vd d 0 pulse(0 -0.3 {1.25 * tck} 15p 15p {tck - 15p} {2 * tck})
Vdn dn 0 pulse(-0.3 0 {1.25 * tck} 15p 15p {tck - 15p} {2 * tck})

Xr1 vbt1 vee reference
X1 d dn ck ckn q1 qn1 vbt1 0 vee cml_lat_nx1_i0p5
Xrl1 vbtl1 vee reference
Xl1 q1 qn1 cklow ckhigh lq1 lqn1 vbtl1 0 vee cml_dff_dup_nx1_i0p5
Cq1 q1 0 {cload05}
Cqn1 qn1 0 {cload05}

Xr2 vbt2 vee reference
X2 d dn ck ckn q2 qn2 vbt2 0 vee cml_lat_nx1_i1p5
Xrl2 vbtl2 vee reference
Xl2 q2 qn2 cklow ckhigh lq2 lqn2 vbtl2 0 vee cml_dff_dup_nx1_i1p5
Cq2 q2 0 {cload15}
Cqn2 qn2 0 {cload15}

Xr3 vbt3 vee reference
X3 d dn ck ckn q3 qn3 vbt3 0 vee cml_lat_dup_nx1_i0p5
Xrl3 vbtl3 vee reference
Xl3 q3 qn3 cklow ckhigh lq3 lqn3 vbtl3 0 vee cml_dff_dup_nx1_i0p5
Cq3 q3 0 {cload05}
Cqn3 qn3 0 {cload05}

Xr4 vbt4 vee reference
X4 d dn ck ckn q4 qn4 vbt4 0 vee cml_lat_dup_nx1_i1p5
Xrl4 vbtl4 vee reference
Xl4 q4 qn4 cklow ckhigh lq4 lqn4 vbtl4 0 vee cml_dff_dup_nx1_i1p5
Cq4 q4 0 {cload15}
Cqn4 qn4 0 {cload15}

Xr5 vbt5 vee reference
X5 d dn ck ckn q5 qn5 vbt5 0 vee cml_dff_dup_nx1_i0p5
Xrl5 vbtl5 vee reference
Xl5 q5 qn5 cklow ckhigh lq5 lqn5 vbtl5 0 vee cml_dff_dup_nx1_i0p5
Cq5 q5 0 {cload05}
Cqn5 qn5 0 {cload05}

Xr6 vbt6 vee reference
X6 d dn ck ckn q6 qn6 vbt6 0 vee cml_dff_dup_nx1_i1p5
Xrl6 vbtl6 vee reference
Xl6 q6 qn6 cklow ckhigh lq6 lqn6 vbtl6 0 vee cml_dff_dup_nx1_i1p5
Cq6 q6 0 {cload15}
Cqn6 qn6 0 {cload15}

* stored state matches the first data bit, so no cell starts from the balanced point
.ic v(q1)=0 v(qn1)=-0.3 v(q2)=0 v(qn2)=-0.3 v(q3)=0 v(qn3)=-0.3 v(q4)=0 v(qn4)=-0.3 v(q5)=0 v(qn5)=-0.3 v(q6)=0 v(qn6)=-0.3

.tran 0.5p {5.25 * tck}

.control
set num_threads=1
option method=gear
run

* Q falls at the edge of 3.5 tck and rises at 4.5 tck; the search for Q starts when D
* changes, so a latch that leaks while holding gives a negative delay
let tck = v(period)[0]
let fall_from = 3.25 * tck
let rise_from = 4.25 * tck
let clock = v(ck) - v(ckn)

let out1 = v(q1) - v(qn1)
meas tran fall1 trig clock val=0 rise=1 td=$&fall_from targ out1 val=0 fall=1 td=$&fall_from
meas tran rise1 trig clock val=0 rise=1 td=$&rise_from targ out1 val=0 rise=1 td=$&rise_from
let worst1 = 1e12 * (fall1 + rise1 + abs(fall1 - rise1)) / 2
echo "ck_q_ps = $&worst1"
echo "ck_q_ps_cml_lat_nx1_i0p5 = $&worst1"

let out2 = v(q2) - v(qn2)
meas tran fall2 trig clock val=0 rise=1 td=$&fall_from targ out2 val=0 fall=1 td=$&fall_from
meas tran rise2 trig clock val=0 rise=1 td=$&rise_from targ out2 val=0 rise=1 td=$&rise_from
let worst2 = 1e12 * (fall2 + rise2 + abs(fall2 - rise2)) / 2
echo "ck_q_ps = $&worst2"
echo "ck_q_ps_cml_lat_nx1_i1p5 = $&worst2"

let out3 = v(q3) - v(qn3)
meas tran fall3 trig clock val=0 rise=1 td=$&fall_from targ out3 val=0 fall=1 td=$&fall_from
meas tran rise3 trig clock val=0 rise=1 td=$&rise_from targ out3 val=0 rise=1 td=$&rise_from
let worst3 = 1e12 * (fall3 + rise3 + abs(fall3 - rise3)) / 2
echo "ck_q_ps = $&worst3"
echo "ck_q_ps_cml_lat_dup_nx1_i0p5 = $&worst3"

let out4 = v(q4) - v(qn4)
meas tran fall4 trig clock val=0 rise=1 td=$&fall_from targ out4 val=0 fall=1 td=$&fall_from
meas tran rise4 trig clock val=0 rise=1 td=$&rise_from targ out4 val=0 rise=1 td=$&rise_from
let worst4 = 1e12 * (fall4 + rise4 + abs(fall4 - rise4)) / 2
echo "ck_q_ps = $&worst4"
echo "ck_q_ps_cml_lat_dup_nx1_i1p5 = $&worst4"

let out5 = v(q5) - v(qn5)
meas tran fall5 trig clock val=0 rise=1 td=$&fall_from targ out5 val=0 fall=1 td=$&fall_from
meas tran rise5 trig clock val=0 rise=1 td=$&rise_from targ out5 val=0 rise=1 td=$&rise_from
let worst5 = 1e12 * (fall5 + rise5 + abs(fall5 - rise5)) / 2
echo "ck_q_ps = $&worst5"
echo "ck_q_ps_cml_dff_dup_nx1_i0p5 = $&worst5"

let out6 = v(q6) - v(qn6)
meas tran fall6 trig clock val=0 rise=1 td=$&fall_from targ out6 val=0 fall=1 td=$&fall_from
meas tran rise6 trig clock val=0 rise=1 td=$&rise_from targ out6 val=0 rise=1 td=$&rise_from
let worst6 = 1e12 * (fall6 + rise6 + abs(fall6 - rise6)) / 2
echo "ck_q_ps = $&worst6"
echo "ck_q_ps_cml_dff_dup_nx1_i1p5 = $&worst6"
.endc
.end

* swing case: the load takes Q but not Q_N of the slave latch
Vhigh ckhigh 0 dc {-vbe}
Vlow cklow 0 dc {-0.3 - vbe}
Vck ck 0 pulse({-0.3 - vbe} {-vbe} {tbit / 2} 15p 15p {tbit / 2 - 15p} {tbit})
Vckn ckn 0 pulse({-vbe} {-0.3 - vbe} {tbit / 2} 15p 15p {tbit / 2 - 15p} {tbit})
Vd d 0 pulse(0 -0.3 0 15p 15p {tbit - 15p} {2 * tbit})
Vdn dn 0 pulse(-0.3 0 0 15p 15p {tbit - 15p} {2 * tbit})
Xm1 d dn ckn ck mq1 mqn1 vbtm1 0 vee cml_lat_nx1_i0p5
X1 mq1 mqn1 ck ckn q1 qn1 vbt1 0 vee cml_lat_nx1_i0p5
Xl1 q1 lqx ck ckn lq1 lqn1 vbtl1 0 vee cml_dff_dup_nx1_i0p5
.control
meas tran a_q1 find v(q1) at=1n
.endc
.end

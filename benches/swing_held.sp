* swing_held: cml_dff_dup_nx1_i1p5 at {rate} Gbit/s into a held cml_dff_dup_nx1_i1p5 D input and 50 fF, VBT from cml_bias_nx1_i0p5

* a load behind a stopped clock: CK low, its master transparent, so its input pair
* never switches and its storage pair never draws charge from the output
.param rate=6 cload=50f tbit={1n / rate}

Vee vee 0 dc {-vdd}
Vrate rate 0 dc {rate}

Xbias vbt 0 vee cml_bias_nx1_i0p5

* L1 to L2 through an npn13G2 follower with a 1.5 mA tail, so L2 follows the temperature
.subckt follower in out vee
XQF 0 in out vee npn13G2 Nx=1
Isink out vee 1.5m
.ends

* the clock at L1, rising at the middle of each bit, where the flip-flop stores
Vckin ckin 0 pulse(-0.3 0 {tbit / 2} 15p 15p {tbit / 2 - 15p} {tbit})
Vckinn ckinn 0 pulse(0 -0.3 {tbit / 2} 15p 15p {tbit / 2 - 15p} {tbit})
Xfck ckin ck vee follower
Xfckn ckinn ckn vee follower

* static clocks at L2: the source latch transparent, the load's master transparent
Vhigh ckhigh 0 dc {-vbe}
Vlow cklow 0 dc {-0.3 - vbe}

* data 1010 at L1 through a transparent cml_lat_nx1_i1p5
Vd d 0 pulse(0 -0.3 0 15p 15p {tbit - 15p} {2 * tbit})
Vdn dn 0 pulse(-0.3 0 0 15p 15p {tbit - 15p} {2 * tbit})
Xsrc d dn ckhigh cklow sd sdn vbt 0 vee cml_lat_nx1_i1p5

Xdut sd sdn ck ckn q qn vbt 0 vee cml_dff_dup_nx1_i1p5
Xload q qn cklow ckhigh lq lqn vbt 0 vee cml_dff_dup_nx1_i1p5
Cq q 0 {cload}
Cqn qn 0 {cload}

* the fanout that cml_bias_nx1_i0p5 states: the nine 1.5 mA tails above (one in the
* source latch, four in each flip-flop) and one 0.5 mA tail, a transparent latch, D static
Vfd fd 0 dc 0
Vfdn fdn 0 dc -0.3
Xfill fd fdn ckhigh cklow fq fqn vbt 0 vee cml_lat_nx1_i0p5

.tran 1p {13 * tbit}

.control
set num_threads=1
option method=gear
run
* the peak of V(Q) - V(Q_N) in each bit from the fifth on, taken in the bit's own sense:
* a bit runs from one rising clock edge to the next, and the sign of the difference at its
* middle tells its sense, so the tail of the bit before (of the other sign) is not read;
* the least peak is the figure
let tbit = 1e-9 / v(rate)[0]
let diff = v(q) - v(qn)
let back = v(qn) - v(q)
let least = 1
let k = 4
while k le 11
  let from = (k + 0.5) * tbit
  let middle = (k + 1) * tbit
  let to = (k + 1.5) * tbit
  meas tran sense find diff at=$&middle
  if sense > 0
    meas tran peak max diff from=$&from to=$&to
  else
    meas tran peak max back from=$&from to=$&to
  end
  if peak < least
    let least = peak
  end
  let k = k + 1
end
echo "swing = $&least"
.endc
.end

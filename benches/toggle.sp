* toggle: highest clock rate at which every cell, wired as a divide-by-2, still toggles with full swing

.param cload05=10f cload15=50f
.param rate1=2 rate2=2 rate3=2 rate4=2 rate5=2 rate6=2
.func period(rate) {1n / rate}
.func edge(rate) {min(15p, period(rate) / 4)}

* one stand-in reference per cell, as the fixture of the logic check
.subckt reference vbt vee
Vswing nswing 0 -0.3
XRLREF 0 nswing vee rppd w=1u l=2.065u b=0
FREF 0 vbt Vswing 1
XQREF vbt vbt nref vee npn13G2 Nx=1
XREREF nref vee vee rppd w=1u l=3.62u b=0
.ends

Vee vee 0 dc {-vdd}

* loads' masters transparent
Vhigh ckhigh 0 dc {-vbe}
Vlow cklow 0 dc {-0.3 - vbe}

* a clock for every divider, low at the start; the edges are 15 ps up to 33 GHz and a
* quarter period above, where 15 ps edges no longer fit
Vck1 ck1 0 pulse({-0.3 - vbe} {-vbe} {period(rate1) / 2} {edge(rate1)} {edge(rate1)} {period(rate1) / 2 - edge(rate1)} {period(rate1)})
Vckn1 ckn1 0 pulse({-vbe} {-0.3 - vbe} {period(rate1) / 2} {edge(rate1)} {edge(rate1)} {period(rate1) / 2 - edge(rate1)} {period(rate1)})
Vck2 ck2 0 pulse({-0.3 - vbe} {-vbe} {period(rate2) / 2} {edge(rate2)} {edge(rate2)} {period(rate2) / 2 - edge(rate2)} {period(rate2)})
Vckn2 ckn2 0 pulse({-vbe} {-0.3 - vbe} {period(rate2) / 2} {edge(rate2)} {edge(rate2)} {period(rate2) / 2 - edge(rate2)} {period(rate2)})
Vck3 ck3 0 pulse({-0.3 - vbe} {-vbe} {period(rate3) / 2} {edge(rate3)} {edge(rate3)} {period(rate3) / 2 - edge(rate3)} {period(rate3)})
Vckn3 ckn3 0 pulse({-vbe} {-0.3 - vbe} {period(rate3) / 2} {edge(rate3)} {edge(rate3)} {period(rate3) / 2 - edge(rate3)} {period(rate3)})
Vck4 ck4 0 pulse({-0.3 - vbe} {-vbe} {period(rate4) / 2} {edge(rate4)} {edge(rate4)} {period(rate4) / 2 - edge(rate4)} {period(rate4)})
Vckn4 ckn4 0 pulse({-vbe} {-0.3 - vbe} {period(rate4) / 2} {edge(rate4)} {edge(rate4)} {period(rate4) / 2 - edge(rate4)} {period(rate4)})
Vck5 ck5 0 pulse({-0.3 - vbe} {-vbe} {period(rate5) / 2} {edge(rate5)} {edge(rate5)} {period(rate5) / 2 - edge(rate5)} {period(rate5)})
Vckn5 ckn5 0 pulse({-vbe} {-0.3 - vbe} {period(rate5) / 2} {edge(rate5)} {edge(rate5)} {period(rate5) / 2 - edge(rate5)} {period(rate5)})
Vck6 ck6 0 pulse({-0.3 - vbe} {-vbe} {period(rate6) / 2} {edge(rate6)} {edge(rate6)} {period(rate6) / 2 - edge(rate6)} {period(rate6)})
Vckn6 ckn6 0 pulse({-vbe} {-0.3 - vbe} {period(rate6) / 2} {edge(rate6)} {edge(rate6)} {period(rate6) / 2 - edge(rate6)} {period(rate6)})

* cml_lat_nx1_i0p5 as master and slave, the master on the inverted clock
Xrm1 vbtm1 vee reference
Xm1 qn1 q1 ckn1 ck1 m1 mn1 vbtm1 0 vee cml_lat_nx1_i0p5
Xrs1 vbts1 vee reference
Xs1 m1 mn1 ck1 ckn1 q1 qn1 vbts1 0 vee cml_lat_nx1_i0p5
Xrl1 vbtl1 vee reference
Xl1 q1 qn1 cklow ckhigh lq1 lqn1 vbtl1 0 vee cml_dff_dup_nx1_i0p5
Cq1 q1 0 {cload05}
Cqn1 qn1 0 {cload05}

* cml_lat_nx1_i1p5 as master and slave, the master on the inverted clock
Xrm2 vbtm2 vee reference
Xm2 qn2 q2 ckn2 ck2 m2 mn2 vbtm2 0 vee cml_lat_nx1_i1p5
Xrs2 vbts2 vee reference
Xs2 m2 mn2 ck2 ckn2 q2 qn2 vbts2 0 vee cml_lat_nx1_i1p5
Xrl2 vbtl2 vee reference
Xl2 q2 qn2 cklow ckhigh lq2 lqn2 vbtl2 0 vee cml_dff_dup_nx1_i1p5
Cq2 q2 0 {cload15}
Cqn2 qn2 0 {cload15}

* cml_lat_dup_nx1_i0p5 as master and slave, the master on the inverted clock
Xrm3 vbtm3 vee reference
Xm3 qn3 q3 ckn3 ck3 m3 mn3 vbtm3 0 vee cml_lat_dup_nx1_i0p5
Xrs3 vbts3 vee reference
Xs3 m3 mn3 ck3 ckn3 q3 qn3 vbts3 0 vee cml_lat_dup_nx1_i0p5
Xrl3 vbtl3 vee reference
Xl3 q3 qn3 cklow ckhigh lq3 lqn3 vbtl3 0 vee cml_dff_dup_nx1_i0p5
Cq3 q3 0 {cload05}
Cqn3 qn3 0 {cload05}

* cml_lat_dup_nx1_i1p5 as master and slave, the master on the inverted clock
Xrm4 vbtm4 vee reference
Xm4 qn4 q4 ckn4 ck4 m4 mn4 vbtm4 0 vee cml_lat_dup_nx1_i1p5
Xrs4 vbts4 vee reference
Xs4 m4 mn4 ck4 ckn4 q4 qn4 vbts4 0 vee cml_lat_dup_nx1_i1p5
Xrl4 vbtl4 vee reference
Xl4 q4 qn4 cklow ckhigh lq4 lqn4 vbtl4 0 vee cml_dff_dup_nx1_i1p5
Cq4 q4 0 {cload15}
Cqn4 qn4 0 {cload15}

* cml_dff_dup_nx1_i0p5 with Q_N back to D
Xr5 vbt5 vee reference
X5 qn5 q5 ck5 ckn5 q5 qn5 vbt5 0 vee cml_dff_dup_nx1_i0p5
Xrl5 vbtl5 vee reference
Xl5 q5 qn5 cklow ckhigh lq5 lqn5 vbtl5 0 vee cml_dff_dup_nx1_i0p5
Cq5 q5 0 {cload05}
Cqn5 qn5 0 {cload05}

* cml_dff_dup_nx1_i1p5 with Q_N back to D
Xr6 vbt6 vee reference
X6 qn6 q6 ck6 ckn6 q6 qn6 vbt6 0 vee cml_dff_dup_nx1_i1p5
Xrl6 vbtl6 vee reference
Xl6 q6 qn6 cklow ckhigh lq6 lqn6 vbtl6 0 vee cml_dff_dup_nx1_i1p5
Cq6 q6 0 {cload15}
Cqn6 qn6 0 {cload15}

* every divider starts from a held full-swing state, because from the balanced point a
* symmetric divider can stay put in simulation
.ic v(q1)=0 v(qn1)=-0.3 v(q2)=0 v(qn2)=-0.3 v(q3)=0 v(qn3)=-0.3 v(q4)=0 v(qn4)=-0.3 v(q5)=0 v(qn5)=-0.3 v(q6)=0 v(qn6)=-0.3

.control
set num_threads=1
option method=gear

* search state per divider, in GHz: a run at 2 GHz, one at 40 GHz, then 7 bisection
* steps; a divider that fails at 2 GHz or passes at 40 GHz leaves the search
let rate = vector(6) * 0 + 2
let lo = vector(6) * 0
let hi = vector(6) * 0 + 2
let swing_lo = vector(6) * 0
let swing_hi = vector(6) * 0
let live = vector(6) * 0 + 1
let swing = vector(6) * 0
let step = 0
while step < 9
  if step = 1
    let rate = live * 40 + (1 - live) * rate
  end
  if step > 1
    let rate = live * (lo + hi) / 2 + (1 - live) * rate
  end
  if vecmax(live) = 0
    break
  end
  let r = rate[0]
  alterparam rate1 = $&r
  let r = rate[1]
  alterparam rate2 = $&r
  let r = rate[2]
  alterparam rate3 = $&r
  let r = rate[3]
  alterparam rate4 = $&r
  let r = rate[4]
  alterparam rate5 = $&r
  let r = rate[5]
  alterparam rate6 = $&r
  reset

  * 16 periods of the slowest clock to settle and 8 to judge; the step is held to 2 ps
  * at most, because a 12.5 ps step stopped on a too small time step early in the 2 GHz run
  let slowest = vecmin(rate + (1 - live) * 1000)
  let stop = 24e-9 / slowest
  let fine = 0.025e-9 / vecmax(rate)
  let fine = (fine + 2e-12 - abs(fine - 2e-12)) / 2
  tran $&fine $&stop 0 $&fine

  foreach n 1 2 3 4 5 6
    let k = $n - 1
    if live[k] > 0
      let tck = 1e-9 / rate[k]

      * levels 2 ps before each of the last 9 rising clock edges, as the swing bench reads
      * a flip-flop's bits; the least step between neighbours, of Q and Q_N, is the swing,
      * so an output that sticks, skips or runs free of the clock reads low
      let t = (floor((stop - tck / 2) / tck) - 7.5) * tck - 2e-12
      meas tran q_was find v(q$n) at=$&t > /dev/null
      meas tran qn_was find v(qn$n) at=$&t > /dev/null
      let least = 1
      let period = 0
      while period < 8
        let t = t + tck
        meas tran q_now find v(q$n) at=$&t > /dev/null
        meas tran qn_now find v(qn$n) at=$&t > /dev/null
        let least = (least + abs(q_now - q_was) - abs(least - abs(q_now - q_was))) / 2
        let least = (least + abs(qn_now - qn_was) - abs(least - abs(qn_now - qn_was))) / 2
        let q_was = q_now
        let qn_was = qn_now
        let period = period + 1
      end
      let swing[k] = least
    end
  end

  let pass = swing ge 0.27
  if step = 0
    let lo = pass * 2
    let hi = pass * 40 + (1 - pass) * 2
    let swing_lo = pass * swing
    let swing_hi = (1 - pass) * swing
    let live = pass
  end
  if step = 1
    let lo = live * pass * 40 + (1 - live * pass) * lo
    let swing_lo = live * pass * swing + (1 - live * pass) * swing_lo
    let swing_hi = live * swing + (1 - live) * swing_hi
    let live = live * (1 - pass)
  end
  if step > 1
    let lo = live * pass * rate + (1 - live * pass) * lo
    let swing_lo = live * pass * swing + (1 - live * pass) * swing_lo
    let hi = live * (1 - pass) * rate + (1 - live * (1 - pass)) * hi
    let swing_hi = live * (1 - pass) * swing + (1 - live * (1 - pass)) * swing_hi
  end
  echo step $&step: $&rate GHz, swing $&swing V
  let step = step + 1
end

* a divider that never toggles reads 0 GHz; one that passes at 40 GHz reads 40 GHz with
* its 40 GHz swing twice. The rate one search step above the found one is printed beside
* it, for the datasheet's second transient
let found = lo[0]
let found_swing = swing_lo[0]
let above_swing = swing_hi[0]
let above = hi[0]
echo "toggle_ghz = $&found"
echo "toggle_ghz_cml_lat_nx1_i0p5 = $&found"
echo "toggle_swing_at_cml_lat_nx1_i0p5 = $&found_swing"
echo "toggle_swing_above_cml_lat_nx1_i0p5 = $&above_swing"
echo "toggle_above_ghz_cml_lat_nx1_i0p5 = $&above"

let found = lo[1]
let found_swing = swing_lo[1]
let above_swing = swing_hi[1]
let above = hi[1]
echo "toggle_ghz = $&found"
echo "toggle_ghz_cml_lat_nx1_i1p5 = $&found"
echo "toggle_swing_at_cml_lat_nx1_i1p5 = $&found_swing"
echo "toggle_swing_above_cml_lat_nx1_i1p5 = $&above_swing"
echo "toggle_above_ghz_cml_lat_nx1_i1p5 = $&above"

let found = lo[2]
let found_swing = swing_lo[2]
let above_swing = swing_hi[2]
let above = hi[2]
echo "toggle_ghz = $&found"
echo "toggle_ghz_cml_lat_dup_nx1_i0p5 = $&found"
echo "toggle_swing_at_cml_lat_dup_nx1_i0p5 = $&found_swing"
echo "toggle_swing_above_cml_lat_dup_nx1_i0p5 = $&above_swing"
echo "toggle_above_ghz_cml_lat_dup_nx1_i0p5 = $&above"

let found = lo[3]
let found_swing = swing_lo[3]
let above_swing = swing_hi[3]
let above = hi[3]
echo "toggle_ghz = $&found"
echo "toggle_ghz_cml_lat_dup_nx1_i1p5 = $&found"
echo "toggle_swing_at_cml_lat_dup_nx1_i1p5 = $&found_swing"
echo "toggle_swing_above_cml_lat_dup_nx1_i1p5 = $&above_swing"
echo "toggle_above_ghz_cml_lat_dup_nx1_i1p5 = $&above"

let found = lo[4]
let found_swing = swing_lo[4]
let above_swing = swing_hi[4]
let above = hi[4]
echo "toggle_ghz = $&found"
echo "toggle_ghz_cml_dff_dup_nx1_i0p5 = $&found"
echo "toggle_swing_at_cml_dff_dup_nx1_i0p5 = $&found_swing"
echo "toggle_swing_above_cml_dff_dup_nx1_i0p5 = $&above_swing"
echo "toggle_above_ghz_cml_dff_dup_nx1_i0p5 = $&above"

let found = lo[5]
let found_swing = swing_lo[5]
let above_swing = swing_hi[5]
let above = hi[5]
echo "toggle_ghz = $&found"
echo "toggle_ghz_cml_dff_dup_nx1_i1p5 = $&found"
echo "toggle_swing_at_cml_dff_dup_nx1_i1p5 = $&found_swing"
echo "toggle_swing_above_cml_dff_dup_nx1_i1p5 = $&above_swing"
echo "toggle_above_ghz_cml_dff_dup_nx1_i1p5 = $&above"

.endc
.end

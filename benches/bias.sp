* bias: cml_bias under both drives of cml_lat and eight more 1.5 mA tails; tail currents, swing and start-up

.csparam vdd={vdd}

* one supply per load, so that each current is read apart; all ramp from 0 V in 1 ns
Vee vee 0 dc {-vdd} pwl(0 0 1n {-vdd})
Vbias veebias 0 dc {-vdd} pwl(0 0 1n {-vdd})
Vslow veeslow 0 dc {-vdd} pwl(0 0 1n {-vdd})
Vfast veefast 0 dc {-vdd} pwl(0 0 1n {-vdd})

Xbias vbt 0 veebias cml_bias_nx1_i0p5
Vzero zero 0 dc 0

* transparent latches, D static
Vck ck 0 dc {-vbe}
Vckn ckn 0 dc {-0.3 - vbe}
Vd d 0 dc 0
Bdn dn 0 v = -0.3 - v(d)
Xslow d dn ck ckn qslow qnslow vbt 0 veeslow cml_lat_nx1_i0p5
Xfast d dn ck ckn qfast qnfast vbt 0 veefast cml_lat_nx1_i1p5

* the other eight tails of fanout 9, off while their emitter supply is at 0 V; in the
* transient they come on at 20 ns and go off at 40 ns
.subckt tail c b e_supply vee
XQ c b e vee npn13G2 Nx=1
XRE e e_supply vee rppd w=2u l=2.005u b=0
.ends
Vtails veetails 0 dc 0 pwl(0 0 20n 0 20.1n {-vdd} 40n {-vdd} 40.1n 0)
Vcol col 0 dc -1.7
Xt1 col vbt veetails vee tail
Xt2 col vbt veetails vee tail
Xt3 col vbt veetails vee tail
Xt4 col vbt veetails vee tail
Xt5 col vbt veetails vee tail
Xt6 col vbt veetails vee tail
Xt7 col vbt veetails vee tail
Xt8 col vbt veetails vee tail

* the default method stalls on the self-heating of a switched-off tail at some corners
.option method=gear

.control
set num_threads=1

* the bias's own npn13G2, one of each parallel set; GND is read on zero
set col = ( xbias.c1e xbias.c2e xbias.c1 xbias.c2 zero xbias.ct xbias.ba xbias.fc zero xbias.c2 xbias.s xbias.b2 xbias.n xbias.n xbias.dc xbias.hc zero )
set bas = ( xbias.b xbias.b xbias.b2 xbias.b2 zero xbias.c1 xbias.c2 xbias.ba zero xbias.ba xbias.s xbias.b2 xbias.b2 xbias.n vbt xbias.n zero )
set emi = ( xbias.m xbias.e2 xbias.c1e xbias.c2e xbias.ct xbias.bae xbias.bae xbias.b xbias.fcd xbias.ba xbias.b2 xbias.b xbias.b xbias.dc xbias.x vbt xbias.hcd )

* fanout 1 (the latches alone) and 9, D high and low; each dc makes a new plot, so the
* largest Vce and Vbc are carried between them as strings
let supply = vdd
set vce_most = -10
set vbc_most = -10
foreach fanout 1 9
  if $fanout = 1
    alter vtails dc = 0
  else
    alter vtails dc = -$&supply
  end
  dc vd 0 -0.3 -0.3
  let vbt_vee = v(vbt)[0] - v(veebias)[0]
  let tail05 = abs(i(vslow)[0]) / 0.5m
  let tail15 = abs(i(vfast)[0]) / 1.5m
  let swing05 = v(qslow)[0] - v(qslow)[1]
  let swing15 = v(qfast)[0] - v(qfast)[1]
  if $fanout = 1
    let ibias_ma = abs(i(vbias)[0]) * 1000
    echo "vbt = $&vbt_vee"
    echo "ibias_ma = $&ibias_ma"
    set vbt_f1 = $&vbt_vee
  else
    echo "vbt_f9 = $&vbt_vee"
  end
  echo "tail05_f$fanout = $&tail05"
  echo "tail15_f$fanout = $&tail15"
  echo "swing05_f$fanout = $&swing05"
  echo "swing15_f$fanout = $&swing15"

  let vce_most = $vce_most
  let vbc_most = $vbc_most
  let k = 1
  while k le 17
    set c = $col[$&k]
    set b = $bas[$&k]
    set e = $emi[$&k]
    let vce = v($c)[0] - v($e)[0]
    let vbc = v($b)[0] - v($c)[0]
    if vce > vce_most
      let vce_most = vce
    end
    if vbc > vbc_most
      let vbc_most = vbc
    end
    let k = k + 1
  end
  set vce_most = $&vce_most
  set vbc_most = $&vbc_most
end
echo "bias_vce_max = $vce_most"
echo "bias_vbc_max = $vbc_most"

* start-up from zero on every node, then the fanout step
* VBT rings at about 10 GHz as it comes up. Keep the step limit at 10 ps: at 20 ps start_ns
* reads up to 0.13 ns off, and ff at 125 C stops on a timestep too small in the core
alter vtails dc = 0
tran 1p 60n 0 10p uic
let vbt_vee = v(vbt) - v(veebias)
meas tran vbt_ramp find vbt_vee at=19.95n
meas tran vbt_on find vbt_vee at=39.95n
meas tran vbt_off find vbt_vee at=59.95n
meas tran slow_current find i(vslow) at=19.95n

* each settling time is the last time outside its band
let early = time lt 19.95n
let stepon = (time gt 20n) * (time lt 39.95n)
let stepoff = time gt 40n
let start_ns = vecmax((abs(vbt_vee - vbt_ramp) gt 0.01 * vbt_ramp) * early * time) * 1e9
let settle_on_ns = (vecmax((abs(vbt_vee - vbt_on) gt 1m) * stepon * time) - 20n) * 1e9
let settle_off_ns = (vecmax((abs(vbt_vee - vbt_off) gt 1m) * stepoff * time) - 40n) * 1e9

* a loop that rings on never settles, so the last 10 ns must be flat
let late = time gt 50n
let ripple_uv = (vecmax(vbt_vee * late) - vecmin(vbt_vee * late + 10 * (1 - late))) * 1e6

* started is 0 if VBT settles off the operating point's value or the 0.5 mA tail stays dry
let started = (abs(vbt_ramp - $vbt_f1) lt 0.01 * $vbt_f1) * (abs(slow_current) gt 0.25m)
echo "start_ns = $&start_ns"
echo "started = $&started"
echo "settle_on_ns = $&settle_on_ns"
echo "settle_off_ns = $&settle_off_ns"
echo "ripple_uv = $&ripple_uv"
.endc
.end

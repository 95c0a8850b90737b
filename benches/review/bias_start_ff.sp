* Brokaw-bandgap bias with base-current helper, start-up and fanout step at ff

.lib cornerHBT.lib hbt_bcs
.lib cornerRES.lib res_bcs
.param vdd=3.465
.include ../../build/cdl/cml_lat_nx1_i0p5.cdl
.include ../../build/cdl/cml_lat_nx1_i1p5.cdl
.include ../../benches/review/bias_bandgap.cir
Xbias vbt 0 veebias bias_bandgap

* supplies ramp from 0 V in 1 ns
Vee vee 0 pwl(0 0 1n {-vdd})
Vbias veebias 0 pwl(0 0 1n {-vdd})
Vslow veeslow 0 pwl(0 0 1n {-vdd})
Vfast veefast 0 pwl(0 0 1n {-vdd})

* eight more 1.5 mA tails, on at 40 ns and off at 80 ns
Vtails veetails 0 pwl(0 0 40n 0 40.1n {-vdd} 80n {-vdd} 80.1n 0)

* transparent latches
Vck ck 0 dc -0.845
Vckn ckn 0 dc -1.145
Vd d 0 dc 0
Vdn dn 0 dc -0.3
Xslow d dn ck ckn qslow qnslow vbt 0 veeslow cml_lat_nx1_i0p5
Xfast d dn ck ckn qfast qnfast vbt 0 veefast cml_lat_nx1_i1p5

.subckt tail c b e_supply vee
XQ c b e vee npn13G2 Nx=1
XRE e e_supply vee rppd w=2u l=2.005u b=0
.ends
Vcol col 0 dc -1.7
Xt1 col vbt veetails vee tail
Xt2 col vbt veetails vee tail
Xt3 col vbt veetails vee tail
Xt4 col vbt veetails vee tail
Xt5 col vbt veetails vee tail
Xt6 col vbt veetails vee tail
Xt7 col vbt veetails vee tail
Xt8 col vbt veetails vee tail

* gear integration, because trapezoidal stalls on the self-heating of a switched-off tail at some corners
.option method=gear

.control
set num_threads=1
foreach t -40 125
  option temp=$t
  tran 5p 120n 0 20p uic
  let vbt_vee = v(vbt) - v(veebias)
  meas tran final find vbt_vee at=39.95n
  meas tran final_on find vbt_vee at=79.95n
  meas tran final_off find vbt_vee at=119.95n
  meas tran ibias find i(vbias) at=39.95n

  * each settling time is the last time outside its band
  let startup = time lt 39.95n
  let stepon = (time gt 40n) * (time lt 79.95n)
  let stepoff = time gt 80n
  let late = time gt 100n
  let within_1pct = vecmax((abs(vbt_vee - final) gt 0.01 * final) * startup * time)
  let on_settle = vecmax((abs(vbt_vee - final_on) gt 1m) * stepon * time) - 40n
  let off_settle = vecmax((abs(vbt_vee - final_off) gt 1m) * stepoff * time) - 80n
  let on_dip = final - vecmin(vbt_vee * stepon + 10 * (1 - stepon))
  let off_peak = vecmax(vbt_vee * stepoff) - final_off
  let ripple = vecmax(vbt_vee * late) - vecmin(vbt_vee * late + 10 * (1 - late))
  let ibias = abs(ibias)
  echo "start ff temp $t vbt_vee $&final_off within_1pct $&within_1pct ibias $&ibias on_settle_1mv $&on_settle on_dip $&on_dip off_settle_1mv $&off_settle off_peak $&off_peak ripple_100_120ns $&ripple"
end
.endc

.end

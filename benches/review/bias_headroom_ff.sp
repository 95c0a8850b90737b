* Brokaw-bandgap bias with base-current helper, static Vce, Vbc and rppd current density at ff, fanout 1 and 9

.lib cornerHBT.lib hbt_bcs
.lib cornerRES.lib res_bcs
.param vdd=3.465
.include ../../benches/review/bias_bench.inc
.include ../../benches/review/bias_bandgap.cir
Xbias vbt 0 veebias bias_bandgap

* ngspice reads a node named gnd as node 0, which v() cannot return, so the GND terminals are read on zero
Vzero zero 0 dc 0

.control
set num_threads=1

* collector, base and emitter of each HBT
set hbt = ( xq1 xq2 xq1c xq2c xqct xqb1 xqb2 xqf xqfc xqs2 xqs xqk xqdc xqd xqh xqhc )
set col = ( xbias.c1e xbias.c2e xbias.c1 xbias.c2 zero xbias.ct xbias.ba xbias.fc zero xbias.s xbias.b2 xbias.n xbias.n xbias.dc xbias.hc zero )
set bas = ( xbias.b xbias.b xbias.b2 xbias.b2 zero xbias.c1 xbias.c2 xbias.ba zero xbias.s xbias.b2 xbias.b2 xbias.n vbt xbias.n zero )
set emi = ( xbias.m xbias.e2 xbias.c1e xbias.c2e xbias.ct xbias.bae xbias.bae xbias.b xbias.fcd xbias.b2 xbias.b xbias.b xbias.dc xbias.x vbt xbias.hcd )
set res = ( xr2 xr1 xrc1 xrc2 xrbt xrbl xrfc xrn xrup xra xr5 xrhc xrh )

foreach t -40 125
  option temp=$t
  let vce_max = -10
  let vbc_max = -10
  let j_max = 0
  foreach n 1 9
    if $n = 1
      alter vtails dc = 0
    else
      alter vtails dc = -3.465
    end
    op

    * largest Vce and forward Vbc
    let k = 1
    while k le 16
      set c = $col[$&k]
      set b = $bas[$&k]
      set e = $emi[$&k]
      let vce = v($c) - v($e)
      let vbc = v($b) - v($c)
      if vce > vce_max
        let vce_max = vce
        set vce_dev = $hbt[$&k]
      end
      if vbc > vbc_max
        let vbc_max = vbc
        set vbc_dev = $hbt[$&k]
      end
      let k = k + 1
    end

    * largest current density in mA/um, drawn width without the 6 nm bias of the model
    foreach r $res
      let j = abs(@n.xbias.{$r}.nr1[ibody]) / (@n.xbias.{$r}.nr1[w] - 6n) * 1e-3
      if j > j_max
        let j_max = j
        set j_dev = $r
      end
    end
  end
  echo "headroom ff temp $t vce_max $&vce_max $vce_dev vbc_max $&vbc_max $vbc_dev j_max $&j_max $j_dev"
end
.endc

.end

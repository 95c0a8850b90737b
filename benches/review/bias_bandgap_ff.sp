* Brokaw-bandgap bias with base-current helper, at ff, fanout 1 and 9

.lib cornerHBT.lib hbt_bcs
.lib cornerRES.lib res_bcs
.param vdd=3.465
.include ../../benches/review/bias_bench.inc
.include ../../benches/review/bias_bandgap.cir
Xbias vbt 0 veebias bias_bandgap

.control
set num_threads=1
foreach t -40 125
  option temp=$t
  foreach n 1 9
    if $n = 1
      alter vtails dc = 0
    else
      alter vtails dc = -3.465
    end
    dc vd 0 -0.3 -0.3
    let vbt_vee = v(vbt)[0] + 3.465
    let swing05 = v(qslow)[0] - v(qslow)[1]
    let swing15 = v(qfast)[0] - v(qfast)[1]
    let itail05 = abs(i(vslow)[0])
    let itail15 = abs(i(vfast)[0])
    let ibias = abs(i(vbias)[0])
    echo "bandgap ff temp $t fanout $n vbt_vee $&vbt_vee swing05 $&swing05 swing15 $&swing15 itail05 $&itail05 itail15 $&itail15 ibias $&ibias"
  end
end
.endc

.end

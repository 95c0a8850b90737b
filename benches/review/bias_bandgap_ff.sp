* Brokaw-bandgap bias with base-current helper at ff

.lib cornerHBT.lib hbt_bcs
.lib cornerRES.lib res_bcs
.param vdd=3.465

.control
set corner = ff
set temps = ( -40 125 )
set vdds = ( 3.465 )
set label = bandgap
.endc

.include ../../benches/review/bias_bench.inc
.include ../../benches/review/bias_bandgap.cir
Xbias vbt 0 veebias bias_bandgap
.include ../../benches/review/bias_dc.inc

.end

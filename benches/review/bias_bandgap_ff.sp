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
.include ../../build/cdl/cml_bias_nx1_i0p5.cdl
Xbias vbt 0 veebias cml_bias_nx1_i0p5
.include ../../benches/review/bias_dc.inc

.end

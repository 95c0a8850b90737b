* Brokaw-bandgap bias with base-current helper at tt

.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.param vdd=3.3

.control
set corner = tt
set temps = ( 27 )
set vdds = ( 3.3 3.135 3.465 )
set label = bandgap
.endc

.include ../../benches/review/bias_bench.inc
.include ../../build/cdl/cml_bias_nx1_i0p5.cdl
Xbias vbt 0 veebias cml_bias_nx1_i0p5
.include ../../benches/review/bias_dc.inc

.end

* Brokaw-bandgap bias with base-current helper at ss

.lib cornerHBT.lib hbt_wcs
.lib cornerRES.lib res_wcs
.param vdd=3.135

.control
set corner = ss
set temps = ( -40 125 )
set vdds = ( 3.135 )
set label = bandgap
.endc

.include ../../benches/review/bias_bench.inc
.include ../../build/cdl/cml_bias_nx1_i0p5.cdl
Xbias vbt 0 veebias cml_bias_nx1_i0p5
.include ../../benches/review/bias_dc.inc

.end

* replica-loop bias of the template's resistor rule at ss

.lib cornerHBT.lib hbt_wcs
.lib cornerRES.lib res_wcs
.param vdd=3.135

.control
set corner = ss
set temps = ( -40 125 )
set vdds = ( 3.135 )
set label = bias
.endc

.include ../../benches/review/bias_bench.inc
.include ../../benches/review/bias_template.cir
Xbias vbt 0 veebias bias_template
.include ../../benches/review/bias_dc.inc

.end

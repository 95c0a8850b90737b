* replica-loop bias of the template's resistor rule at tt

.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.param vdd=3.3

.control
set corner = tt
set temps = ( 27 )
set vdds = ( 3.3 )
set label = bias
.endc

.include ../../benches/review/bias_bench.inc
.include ../../benches/review/bias_template.cir
Xbias vbt 0 veebias bias_template
.include ../../benches/review/bias_dc.inc

.end

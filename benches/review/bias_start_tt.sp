* Brokaw-bandgap bias, start-up and fanout step at tt

.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.param vdd=3.3

.control
set corner = tt
set temps = ( 27 )
.endc

.include ../../benches/review/bias_start.inc

.end

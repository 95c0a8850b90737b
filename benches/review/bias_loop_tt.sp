* Brokaw-bandgap bias, loop gain at tt

.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.param vdd=3.3

.control
set corner = tt
set temps = ( 27 )
.endc

.include ../../benches/review/bias_loop.inc

.end

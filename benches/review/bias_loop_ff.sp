* Brokaw-bandgap bias, loop gain at ff

.lib cornerHBT.lib hbt_bcs
.lib cornerRES.lib res_bcs
.param vdd=3.465

.control
set corner = ff
set temps = ( -40 125 )
.endc

.include ../../benches/review/bias_loop.inc

.end

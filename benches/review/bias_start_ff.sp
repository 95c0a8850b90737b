* Brokaw-bandgap bias, start-up and fanout step at ff

.lib cornerHBT.lib hbt_bcs
.lib cornerRES.lib res_bcs
.param vdd=3.465

.control
set corner = ff
set temps = ( -40 125 )
.endc

.include ../../benches/review/bias_start.inc

.end

* Brokaw-bandgap bias, start-up and fanout step at ss

.lib cornerHBT.lib hbt_wcs
.lib cornerRES.lib res_wcs
.param vdd=3.135

.control
set corner = ss
set temps = ( -40 125 )
.endc

.include ../../benches/review/bias_start.inc

.end

* Brokaw-bandgap bias, static Vce, Vbc and rppd current density at ss

.lib cornerHBT.lib hbt_wcs
.lib cornerRES.lib res_wcs
.param vdd=3.135

.control
set corner = ss
set temps = ( -40 125 )
.endc

.include ../../benches/review/bias_headroom.inc

.end

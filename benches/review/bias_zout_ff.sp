* Brokaw-bandgap bias, output impedance of VBT at ff

.lib cornerHBT.lib hbt_bcs
.lib cornerRES.lib res_bcs
.param vdd=3.465

.control
set corner = ff
set temps = ( -40 125 )
.endc

.include ../../benches/review/bias_zout.inc

.end

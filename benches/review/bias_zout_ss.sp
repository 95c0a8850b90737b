* Brokaw-bandgap bias, output impedance of VBT, at ss, fanout 1 and 9

.lib cornerHBT.lib hbt_wcs
.lib cornerRES.lib res_wcs
.param vdd=3.135
.include ../../benches/review/bias_bench.inc
.include ../../benches/review/bias_bandgap.cir
Xbias vbt 0 veebias bias_bandgap

* 1 A of test current into VBT, so v(vbt) reads in ohm
Iz 0 vbt dc 0 ac 1

.control
set num_threads=1
foreach t -40 125
  option temp=$t
  foreach n 1 9
    if $n = 1
      alter vtails dc = 0
    else
      alter vtails dc = -3.135
    end
    ac dec 100 1meg 100g
    let z = mag(v(vbt))
    let z_1mhz = z[0]
    let z_peak = vecmax(z)
    let f_peak_ghz = vecmax((z ge z_peak) * real(frequency)) / 1e9
    echo "zout ss temp $t fanout $n z_1mhz_ohm $&z_1mhz z_peak_ohm $&z_peak f_peak_ghz $&f_peak_ghz"
  end
end
.endc

.end

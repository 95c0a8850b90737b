* Brokaw-bandgap bias, loop gain of the bandgap loop broken at the base of XQF, at ff, fanout 1 and 9

.lib cornerHBT.lib hbt_bcs
.lib cornerRES.lib res_bcs
.param vdd=3.465
.include ../../benches/review/bias_bench.inc
.include ../../benches/review/bias_bandgap_open.cir
Vinj inj 0 dc 0 ac 1
Xbias vbt 0 veebias inj bias_bandgap_open

.control
set num_threads=1
foreach t -40 125
  option temp=$t
  foreach n 1 9
    if $n = 1
      alter vtails dc = 0
    else
      alter vtails dc = -3.465
    end
    ac dec 50 1meg 200g
    let loop = -v(xbias.ba) / v(xbias.bax)
    let mag = db(loop)
    let phase = 180 / pi * cph(loop)
    let dc_gain = mag[0]

    * margins
    * the last 0 dB crossing is taken because the gain flattens at -1 to -5 dB between 15 and 45 GHz at some corners
    meas ac ugf when mag=0 fall=last
    meas ac phase_ugf find phase at=ugf
    let ugf_ghz = ugf / 1e9
    let pm = 180 + phase_ugf - phase[0]
    let lag = phase - phase[0]
    if vecmin(lag) < -180
      meas ac f180 when lag=-180 fall=1
      meas ac mag180 find mag at=f180
      let gm = -mag180
      let f180_ghz = f180 / 1e9
      echo "loop ff temp $t fanout $n dc_gain_db $&dc_gain ugf_ghz $&ugf_ghz pm_deg $&pm gm_db $&gm f180_ghz $&f180_ghz"
    else
      echo "loop ff temp $t fanout $n dc_gain_db $&dc_gain ugf_ghz $&ugf_ghz pm_deg $&pm gm_db none f180_ghz none"
    end
  end
end
.endc

.end

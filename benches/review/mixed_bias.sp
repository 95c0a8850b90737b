* cml_lat at both drives on one 0.5 mA reference bias, typical models

.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include ../../build/cdl/cml_lat_nx1_i0p5.cdl
.include ../../build/cdl/cml_lat_nx1_i1p5.cdl

* supplies, one per cell so that each tail current is read apart
Vref vref 0 dc -3.3
Vslow veeslow 0 dc -3.3
Vfast veefast 0 dc -3.3

* reference bias: 0.5 mA into a replica npn13G2 over the 0.5 mA RE
Iref 0 vbt dc 0.5m
XQREF vbt vbt nref vref npn13G2 Nx=1
XREREF nref vref vref rppd w=1u l=3.62u b=0

* transparent, D stepped high then low
Vck ck 0 dc -0.845
Vckn ckn 0 dc -1.145
Vd d 0 dc 0
Bdn dn 0 v = -0.3 - v(d)

Xslow d dn ck ckn qslow qnslow vbt 0 veeslow cml_lat_nx1_i0p5
Xfast d dn ck ckn qfast qnfast vbt 0 veefast cml_lat_nx1_i1p5

.control
set num_threads=1
foreach t -40 27 125
  option temp=$t
  dc vd 0 -0.3 -0.3
  let vbt_vee = v(vbt)[0] - v(vref)[0]
  let itail_slow = i(vslow)[0]
  let itail_fast = i(vfast)[0]
  let swing_slow = v(qslow)[0] - v(qslow)[1]
  let swing_fast = v(qfast)[0] - v(qfast)[1]
  echo "temp $t vbt_vee = $&vbt_vee"
  echo "temp $t itail_nx1_i0p5 = $&itail_slow swing_nx1_i0p5 = $&swing_slow"
  echo "temp $t itail_nx1_i1p5 = $&itail_fast swing_nx1_i1p5 = $&swing_fast"
end

* the earlier rule, one V_RE of 0.5 V for every drive: RE of 333 ohm at 1.5 mA
alter @n.xfast.xre1.nr1[l] = 2.306e-6
foreach t -40 27 125
  option temp=$t
  dc vd 0 -0.3 -0.3
  let itail_fast = i(vfast)[0]
  let swing_fast = v(qfast)[0] - v(qfast)[1]
  echo "temp $t one_v_re itail_nx1_i1p5 = $&itail_fast swing_nx1_i1p5 = $&swing_fast"
end
.endc

.end

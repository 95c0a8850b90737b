* cml_lat at both drives transparent, D alternating at 6 Gbit/s, Q loaded by cl

.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include ../../build/cdl/cml_lat_nx1_i0p5.cdl
.include ../../build/cdl/cml_lat_nx1_i1p5.cdl
.param cl=0

* supply and reference bias
Vee vee 0 dc -3.3
Iref 0 vbt dc 0.5m
XQREF vbt vbt nref vee npn13G2 Nx=1
XREREF nref vee vee rppd w=1u l=3.62u b=0

* clock high, D 1010 at 166.7 ps a bit, 20 ps edges
Vck ck 0 dc -0.845
Vckn ckn 0 dc -1.145
Vd d 0 pulse(0 -0.3 0 20p 20p 146.67p 333.33p)
Vdn dn 0 pulse(-0.3 0 0 20p 20p 146.67p 333.33p)

Xslow d dn ck ckn qslow qnslow vbt 0 vee cml_lat_nx1_i0p5
Xfast d dn ck ckn qfast qnfast vbt 0 vee cml_lat_nx1_i1p5
Cslow qslow 0 {cl}
Cfast qfast 0 {cl}

.control
set num_threads=1
option method=gear
foreach c 0 20f 50f 70f 100f
  alterparam cl=$c
  reset
  tran 0.5p 4n 0 1p
  * levels at the end of a high bit and of a low bit
  meas tran high_slow find v(qslow) at=3333.2p
  meas tran low_slow find v(qslow) at=3499.9p
  meas tran high_fast find v(qfast) at=3333.2p
  meas tran low_fast find v(qfast) at=3499.9p
  let swing_slow = high_slow - low_slow
  let swing_fast = high_fast - low_fast
  echo "cl $c swing_nx1_i0p5 = $&swing_slow swing_nx1_i1p5 = $&swing_fast"
end
.endc

.end

* one unbuffered 0.5 mA reference feeding the bases of N tails at 1.5 mA, typical models

.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ

.subckt tail c b vee
XQ c b e vee npn13G2 Nx=1
XRE e vee vee rppd w=2u l=2.005u b=0
.ends

* supply and tail depth
Vee vee 0 dc -3.3
Vcol col 0 dc -1.7

* one reference per tail count, each read at tail 1
* The N = 0 reference has its tail 1 on a buffered copy of VBT, so that tail is read without loading it.
* N = 0
Iref0 0 vbt0 dc 0.5m
XQREF0 vbt0 vbt0 nref0 vee npn13G2 Nx=1
XREREF0 nref0 vee vee rppd w=1u l=3.62u b=0
Vbase0 vbt0 bus0 dc 0
Vcol0 col0 0 dc -1.7
Ebuffer0 buffer0 0 vbt0 0 1
Vb0 buffer0 base0 dc 0
X0_1 col0 base0 vee tail

* N = 1
Iref1 0 vbt1 dc 0.5m
XQREF1 vbt1 vbt1 nref1 vee npn13G2 Nx=1
XREREF1 nref1 vee vee rppd w=1u l=3.62u b=0
Vbase1 vbt1 bus1 dc 0
Vcol1 col1 0 dc -1.7
Vb1 bus1 base1 dc 0
X1_1 col1 base1 vee tail

* N = 5
Iref5 0 vbt5 dc 0.5m
XQREF5 vbt5 vbt5 nref5 vee npn13G2 Nx=1
XREREF5 nref5 vee vee rppd w=1u l=3.62u b=0
Vbase5 vbt5 bus5 dc 0
Vcol5 col5 0 dc -1.7
Vb5 bus5 base5 dc 0
X5_1 col5 base5 vee tail
X5_2 col bus5 vee tail
X5_3 col bus5 vee tail
X5_4 col bus5 vee tail
X5_5 col bus5 vee tail

* N = 10
Iref10 0 vbt10 dc 0.5m
XQREF10 vbt10 vbt10 nref10 vee npn13G2 Nx=1
XREREF10 nref10 vee vee rppd w=1u l=3.62u b=0
Vbase10 vbt10 bus10 dc 0
Vcol10 col10 0 dc -1.7
Vb10 bus10 base10 dc 0
X10_1 col10 base10 vee tail
X10_2 col bus10 vee tail
X10_3 col bus10 vee tail
X10_4 col bus10 vee tail
X10_5 col bus10 vee tail
X10_6 col bus10 vee tail
X10_7 col bus10 vee tail
X10_8 col bus10 vee tail
X10_9 col bus10 vee tail
X10_10 col bus10 vee tail

* N = 20
Iref20 0 vbt20 dc 0.5m
XQREF20 vbt20 vbt20 nref20 vee npn13G2 Nx=1
XREREF20 nref20 vee vee rppd w=1u l=3.62u b=0
Vbase20 vbt20 bus20 dc 0
Vcol20 col20 0 dc -1.7
Vb20 bus20 base20 dc 0
X20_1 col20 base20 vee tail
X20_2 col bus20 vee tail
X20_3 col bus20 vee tail
X20_4 col bus20 vee tail
X20_5 col bus20 vee tail
X20_6 col bus20 vee tail
X20_7 col bus20 vee tail
X20_8 col bus20 vee tail
X20_9 col bus20 vee tail
X20_10 col bus20 vee tail
X20_11 col bus20 vee tail
X20_12 col bus20 vee tail
X20_13 col bus20 vee tail
X20_14 col bus20 vee tail
X20_15 col bus20 vee tail
X20_16 col bus20 vee tail
X20_17 col bus20 vee tail
X20_18 col bus20 vee tail
X20_19 col bus20 vee tail
X20_20 col bus20 vee tail

.control
set num_threads=1

* one sweep for all counts, lines printed after it
* Printing after the only analysis keeps the result lines clear of the solver notes on stderr.
dc temp -40 125 1
foreach n 0 1 5 10 20
  foreach t -40 27 125
    let i = $t + 40
    let vbt_vee = v(vbt$n)[i] - v(vee)[i]
    let ibase_total = i(vbase$n)[i]
    let itail = -i(vcol$n)[i]
    let beta = itail / i(vb$n)[i]
    echo "temp $t n $n vbt_vee = $&vbt_vee ibase_total = $&ibase_total itail = $&itail beta = $&beta"
  end
end
.endc

.end

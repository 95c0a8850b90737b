* a row of 23 tails at 1.5 mA on one VBT, each tail returning to its own tap of a resistive VEE rail

.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
* Metal1 at its typical 0.110 ohm/sq, one 25.44 um tile by 1.5 um a segment
.param rseg=1.8656

.subckt tail c b vee
XQ c b e vee npn13G2 Nx=1
XRE e vee vee rppd w=2u l=2.005u b=0
.ends

* supply at the left end of the row
Vee vee0 0 dc -3.3

* reference bias at the left end
Iref 0 vbt dc 0.5m
XQREF vbt vbt nref vee0 npn13G2 Nx=1
XREREF nref vee0 vee0 rppd w=1u l=3.62u b=0

* collectors at tail depth, first and last tail read apart
Vcol col 0 dc -1.7
Vcol1 col1 0 dc -1.7
Vcol23 col23 0 dc -1.7

* tails, tail 1 nearest the supply
X1 col1 vbt vee1 tail
X2 col vbt vee2 tail
X3 col vbt vee3 tail
X4 col vbt vee4 tail
X5 col vbt vee5 tail
X6 col vbt vee6 tail
X7 col vbt vee7 tail
X8 col vbt vee8 tail
X9 col vbt vee9 tail
X10 col vbt vee10 tail
X11 col vbt vee11 tail
X12 col vbt vee12 tail
X13 col vbt vee13 tail
X14 col vbt vee14 tail
X15 col vbt vee15 tail
X16 col vbt vee16 tail
X17 col vbt vee17 tail
X18 col vbt vee18 tail
X19 col vbt vee19 tail
X20 col vbt vee20 tail
X21 col vbt vee21 tail
X22 col vbt vee22 tail
X23 col23 vbt vee23 tail

* rail, one tile of Metal1 a segment
Rrail1 vee0 vee1 {rseg}
Rrail2 vee1 vee2 {rseg}
Rrail3 vee2 vee3 {rseg}
Rrail4 vee3 vee4 {rseg}
Rrail5 vee4 vee5 {rseg}
Rrail6 vee5 vee6 {rseg}
Rrail7 vee6 vee7 {rseg}
Rrail8 vee7 vee8 {rseg}
Rrail9 vee8 vee9 {rseg}
Rrail10 vee9 vee10 {rseg}
Rrail11 vee10 vee11 {rseg}
Rrail12 vee11 vee12 {rseg}
Rrail13 vee12 vee13 {rseg}
Rrail14 vee13 vee14 {rseg}
Rrail15 vee14 vee15 {rseg}
Rrail16 vee15 vee16 {rseg}
Rrail17 vee16 vee17 {rseg}
Rrail18 vee17 vee18 {rseg}
Rrail19 vee18 vee19 {rseg}
Rrail20 vee19 vee20 {rseg}
Rrail21 vee20 vee21 {rseg}
Rrail22 vee21 vee22 {rseg}
Rrail23 vee22 vee23 {rseg}

.control
set num_threads=1

* Results are kept in variables and printed after the last analysis, so the solver notes on stderr cannot split a result line.
* cases: no rail, the Metal1 rail, 3 ohm over the whole rail
foreach case 1 2 3
  if $case = 1
    alterparam rseg=1u
  end
  if $case = 2
    alterparam rseg=1.8656
  end
  if $case = 3
    alterparam rseg=0.130435
  end
  reset
  op

  let itail_first = -i(vcol1)
  let itail_last = -i(vcol23)
  let rise_max = 0
  let tap_max = 0
  let k = 1
  while k <= 23
    let rise = v(vee$&k) - v(vee0)
    if rise > rise_max
      let rise_max = rise
      let tap_max = k
    end
    let k = k + 1
  end
  let rseg_used = @rrail1[resistance]
  let rail_total = 23 * rseg_used
  set rseg_$case = $&rseg_used
  set total_$case = $&rail_total
  set first_$case = $&itail_first
  set last_$case = $&itail_last
  set rise_$case = $&rise_max
  set tap_$case = $&tap_max
end

echo "rail none rseg = $rseg_1 rail_total = $total_1 itail_first = $first_1 itail_last = $last_1 vee_rise_max = $rise_1 at_tail = $tap_1"
echo "rail metal1 rseg = $rseg_2 rail_total = $total_2 itail_first = $first_2 itail_last = $last_2 vee_rise_max = $rise_2 at_tail = $tap_2"
echo "rail total3 rseg = $rseg_3 rail_total = $total_3 itail_first = $first_3 itail_last = $last_3 vee_rise_max = $rise_3 at_tail = $tap_3"
.endc

.end

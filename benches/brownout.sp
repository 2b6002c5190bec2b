* tafmon reset on supply falls of every speed and depth

.include $ROOT/spice/tafmon.spice
.include $ROOT/benches/harness.sp
vsupply supply 0 dc {vdd} pwl(0 0 20u {vdd})
vimon imon 0 dc 0

.param first=120u slot=115u hold=20u back=1u
.csparam top={vdd}
.csparam first={first}
.csparam slot={slot}
.csparam hold={hold}
.csparam back={back}

.control
set num_threads=1
source benches/thresholds/falling.ngs
echo "vth_fall_v = $falling_v"
echo "threshold $falling_v" > brownout_events.txt

* falls at code 16 from the corner's supply, one a slot
set falls = ( 100n 400n 1u 3u 10u )
set levels = ( 1.5 1.2 1.1 1.0 0.9 0.5 0 )
let start = first
set points = "0 0 20u $&top"
foreach fall $falls
  foreach level $levels
    let down = start + $fall
    let up = down + hold
    let returned = up + back
    let next = start + slot
    set points = "$points $&start $&top $&down $level $&up $level $&returned $&top"
    echo "event name fall_${fall}_to_$level kind fall start $&start down $&down back $&returned end $&next" >> brownout_events.txt
    let start = next
  end
end

* falls close to the one that left a runt
set falls = ( 300n 350n 450n 500n )
foreach fall $falls
  let down = start + $fall
  let up = down + hold
  let returned = up + back
  let next = start + slot
  set points = "$points $&start $&top $&down 0.9 $&up 0.9 $&returned $&top"
  echo "event name fall_${fall}_to_0.9 kind fall start $&start down $&down back $&returned end $&next" >> brownout_events.txt
  let start = next
end

* Codes 0 and 31, each switched 10 us into its slot with the supply at
* least 1.8 V, since untrimmed code 31 rises above 1.71 V.
let high = top + (1.8 - top) * (top lt 1.8)
let raised = start + 5u
set points = "$points $&start $&top $&raised $&high"
let switch_low = start + 10u
let switch_low_end = switch_low + 1n
let start = start + 20u
let down = start + 400n
let up = down + hold
let returned = up + back
let next = start + slot
set points = "$points $&start $&high $&down 0.9 $&up 0.9 $&returned $&high"
echo "event name code_0_fall_400n_to_0.9 kind fall start $&start down $&down back $&returned end $&next" >> brownout_events.txt
let start = next
let switch_high = start + 10u
let switch_high_end = switch_high + 1n
let start = start + 20u
let down = start + 400n
let up = down + hold
let returned = up + back
let next = start + slot
set points = "$points $&start $&high $&down 0.9 $&up 0.9 $&returned $&high"
echo "event name code_31_fall_400n_to_0.9 kind fall start $&start down $&down back $&returned end $&next" >> brownout_events.txt
let stop = next

alter @vsupply[pwl] = [ $points $&stop $&high ]
alter @vforce4[pwl] = [ 0 1 $&switch_low 1 $&switch_low_end 0 $&switch_high 0 $&switch_high_end 1 ]
foreach bit 3 2 1 0
  alter @vforce$bit[pwl] = [ 0 0 $&switch_high 0 $&switch_high_end 1 ]
end

save v(vdd) v(rst_n) v(vdd_ok)
tran 20n $&stop 0 100n
write brownout.raw v(vdd) v(rst_n) v(vdd_ok)
.endc
.end

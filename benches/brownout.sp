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
let start = first
set points = "0 0 20u $&top"
foreach fall 100n 400n 1u 3u 10u
  foreach level 1.5 1.2 1.1 1.0 0.9 0.5 0
    let down = start + $fall
    let up = down + hold
    let returned = up + back
    let next = start + slot
    set points = "$points $&start $&top $&down $level $&up $level $&returned $&top"
    echo "event name fall_{$fall}_to_$level kind fall start $&start down $&down up $&up back $&returned end $&next" >> brownout_events.txt
    let start = next
  end
end

* falls close to the one that left a runt, and between 1 and 3 us, where the
* bias-loss detector asserts reset latest at ss, -40 C
foreach fall 300n 350n 450n 500n 1.5u 2u
  let down = start + $fall
  let up = down + hold
  let returned = up + back
  let next = start + slot
  set points = "$points $&start $&top $&down 0.9 $&up 0.9 $&returned $&top"
  echo "event name fall_{$fall}_to_0.9 kind fall start $&start down $&down up $&up back $&returned end $&next" >> brownout_events.txt
  let start = next
end

* Codes 0 and 31, each set 10 us into a slot of 20 us with the supply at
* least 1.8 V, since untrimmed code 31 rises above 1.71 V. Slots start on
* multiples of 5 us, so the 10 ns edges survive the six digits that $&
* prints.
let high = top + (1.8 - top) * (top lt 1.8)
let raised = start + 5u
set points = "$points $&start $&top $&raised $&high"
let to_low = start + 10u
let to_low_end = to_low + 10n
let start = start + 20u
let down = start + 400n
let up = down + hold
let returned = up + back
let next = start + slot
set points = "$points $&start $&high $&down 0.9 $&up 0.9 $&returned $&high"
echo "event name code_0_fall_400n_to_0.9 kind fall start $&start down $&down up $&up back $&returned end $&next" >> brownout_events.txt
let start = next
let to_high = start + 10u
let to_high_end = to_high + 10n
let start = start + 20u
let down = start + 400n
let up = down + hold
let returned = up + back
let next = start + slot
set points = "$points $&start $&high $&down 0.9 $&up 0.9 $&returned $&high"
echo "event name code_31_fall_400n_to_0.9 kind fall start $&start down $&down up $&up back $&returned end $&next" >> brownout_events.txt
let stop = next + 1u

alter @vsupply[pwl] = [ $points $&stop $&high ]
alter @vforce4[pwl] = [ 0 1 $&to_low 1 $&to_low_end 0 $&to_high 0 $&to_high_end 1 ]
foreach bit 3 2 1 0
  alter @vforce$bit[pwl] = [ 0 0 $&to_high 0 $&to_high_end 1 ]
end

save v(vdd) v(rst_n) v(vdd_ok)
tran 20n $&stop 0 100n
write brownout.raw v(vdd) v(rst_n) v(vdd_ok)
.endc
.end

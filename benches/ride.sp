* tafmon released through fast supply moves inside 1.71 to 1.98 V, code 16

.include $ROOT/spice/tafmon.spice
.include $ROOT/benches/harness.sp
vsupply supply 0 dc 0 pwl(0 0 20u 1.98)
vimon imon 0 dc 0

.param first=100u slot=50u hold=20u
.csparam first={first}
.csparam slot={slot}
.csparam hold={hold}

.control
set num_threads=1
echo "band 1.705 1.985" > ride_events.txt

* 1.98 to 1.71 V and back, each way in the same edge
let start = first
set points = "0 0 20u 1.98"
foreach edge 10n 30n 100n 300n 1u
  let down = start + $edge
  let up = down + hold
  let back = up + $edge
  let next = start + slot
  set points = "$points $&start 1.98 $&down 1.71 $&up 1.71 $&back 1.98"
  echo "event name fall_{$edge}_1.98_to_1.71 start $&start end $&next" >> ride_events.txt
  let start = next
end

* 1.98 to 1.80 V in 10 ns
let down = start + 10n
let up = down + hold
let back = up + 10n
let next = start + slot
set points = "$points $&start 1.98 $&down 1.8 $&up 1.8 $&back 1.98"
echo "event name fall_10n_1.98_to_1.80 start $&start end $&next" >> ride_events.txt
let start = next

* 1.80 to 1.71 V in 10 ns, from 1.80 V reached over 5 us
let settled = start + 5u
let fall = settled + hold
let down = fall + 10n
let up = down + hold
let back = up + 10n
let rise = back + hold
let top = rise + 5u
let next = start + 2 * slot
set points = "$points $&start 1.98 $&settled 1.8 $&fall 1.8 $&down 1.71 $&up 1.71 $&back 1.8 $&rise 1.8 $&top 1.98"
echo "event name fall_10n_1.80_to_1.71 start $&start end $&next" >> ride_events.txt

alter @vsupply[pwl] = [ $points $&next 1.98 ]
save v(vdd) v(rst_n) v(vdd_ok)
tran 10n $&next 0 50n
write ride.raw v(vdd) v(rst_n) v(vdd_ok)
.endc
.end

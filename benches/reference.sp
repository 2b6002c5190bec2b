* tafmon reset while the reference is absent, and the reference's presence level

.include $ROOT/spice/tafmon.spice

* the harness's sources and loads, with the reference scaled by a pattern
.option method=gear
xdut vdd 0 vref trim4 trim3 trim2 trim1 trim0 test_mode centre rst_n vdd_ok imon tafmon
vsupply supply 0 dc {vdd} pwl(0 0 20u {vdd})
rsupply supply vdd 1
vimon imon 0 dc 0
vpresent present 0 dc 1
breference reference 0 v = min(v(vdd), 1.0) * v(present)
rreference reference vref 10k
crst_n rst_n 0 0.5p
cvdd_ok vdd_ok 0 52f

* code 16 in normal mode, pins through 1 kohm
btrim4 trim4_drive 0 v = v(vdd)
rtrim4 trim4_drive trim4 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
vtest_mode_pattern test_mode_pattern 0 dc 0
btest_mode_drive test_mode_drive 0 v = v(vdd) * v(test_mode_pattern)
rtest_mode test_mode_drive test_mode 1k
rcentre centre 0 1k

.param first=100u slot=115u absent=20u edge=1u cycle_fall=10u cycle_off=30u cycle_rise=20u sweep=200u
.csparam top={vdd}
.csparam first={first}
.csparam slot={slot}
.csparam absent={absent}
.csparam edge={edge}
.csparam cycle_fall={cycle_fall}
.csparam cycle_off={cycle_off}
.csparam cycle_rise={cycle_rise}
.csparam sweep={sweep}

.control
set num_threads=1
source benches/thresholds/falling.ngs
echo "vth_fall_v = $falling_v"
echo "threshold $falling_v" > reference_events.txt

* the reference lost for 20 us once reset is released
let start = first
let down = start + edge
let up = down + absent
let returned = up + edge
let next = start + slot
set supply = "0 0 20u $&top"
set pattern = "0 1 $&start 1 $&down 0 $&up 0 $&returned 1"
echo "event name reference_lost kind reference start $&start down $&down up $&up back $&returned end $&next" >> reference_events.txt
let start = next

* power cycles with the reference held off, released 5, 50 and 500 us
* after the supply is up again
foreach wait 5u 50u 500u
  let off = start + cycle_fall
  let cut = off + 100n
  let on = off + cycle_off
  let raised = on + cycle_rise
  let arrives = raised + $wait
  let arrived = arrives + edge
  let next = arrived + 100u
  set supply = "$supply $&start $&top $&off 0 $&on 0 $&raised $&top"
  set pattern = "$pattern $&off 1 $&cut 0 $&arrives 0 $&arrived 1"
  echo "event name reference_after_{$wait} kind cycle start $&start down $&off up $&arrives back $&arrived end $&next" >> reference_events.txt
  let start = next
end

* slow sweeps of the reference down and up, for its presence level
let low = start + sweep
let low_end = low + 10u
let high = low_end + sweep
let stop = high + 20u
set pattern = "$pattern $&start 1 $&low 0 $&low_end 0 $&high 1"
echo "sweep name level_down edge fall start $&start end $&low_end" >> reference_events.txt
echo "sweep name level_up edge rise start $&low_end end $&stop" >> reference_events.txt

alter @vsupply[pwl] = [ $supply $&stop $&top ]
alter @vpresent[pwl] = [ $pattern $&stop 1 ]

* Steps of at most 20 ns: at 50 and 100 ns, Gear set the discharge latch
* before the comparator tripped on the 10 us falls at ss, -40 c, and at
* 100 ns once cleared it again, a runt on rst_n.
save v(vdd) v(rst_n) v(vdd_ok) v(vref)
tran 20n $&stop 0 20n
write reference.raw v(vdd) v(rst_n) v(vdd_ok) v(vref)
.endc
.end

* tafmon reset on supply falls of every speed and depth, code 16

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

* events, one a slot
set falls = ( 100n 400n 1u 3u 10u )
set levels = ( 1.5 0.9 0.5 0 )
let start = first
let events = 0
set points = "0 0 20u $&top"
foreach fall $falls
  foreach level $levels
    let down = start + $fall
    let up = down + hold
    let returned = up + back
    set points = "$points $&start $&top $&down $level $&up $level $&returned $&top"
    let start = start + slot
    let events = events + 1
  end
end
let stop = start
alter @vsupply[pwl] = [ $points ]

save v(vdd) v(rst_n) v(vdd_ok)
tran 20n $&stop 0 100n
let share = v(rst_n) / (v(vdd) + 1e-3)
let ok_share = v(vdd_ok) / (v(vdd) + 1e-3)
let missed = 0

* The supply counts as above 0.5 V from 0.501 V, so that the solver's error
* on a hold at 0.5 V cannot bring that hold into the judgement.
let powered = v(vdd) gt 0.501

* full delay at power-up
let power_up = (time lt first) * powered
let reset_low = power_up * (share lt 0.5)
let released = vecmax(reset_low * time)
let ok_low = power_up * (ok_share lt 0.5) * (time lt released)
let tripped = vecmax(ok_low * time)
let full_delay = released - tripped
let full_delay_us = full_delay * 1e6
echo "full_delay_us = $&full_delay_us"
let broken = (tripped le 0) + (full_delay lt 1u) + (time[length(time) - 1] lt stop - 1u)
if broken gt 0
  echo "brownout: no power-up delay or a short run, so no event can be judged"
  let missed = events
end

* Each event must find rst_n released 2 us before it, below a tenth of the
* supply from 5 us after the fall crosses the falling threshold less 50 mV
* to the end of the return, and released no sooner than 0.9 of the full
* delay after the return and before the next event. The 0.9 allows for
* vdd_ok rising up to 1 us before the return ends and for the capacitor
* charging on a supply that is still ramping at power-up. Falls to 0.5 and
* 0 V are judged only while the supply is above 0.5 V: on the slow falls
* past the 5 us point, on the return, and by the release after it.
let below = $falling_v - 0.05
let start = first
foreach fall $falls
  foreach level $levels
    let down = start + $fall
    let up = down + hold
    let returned = up + back
    let next = start + slot

    let window = (time ge start - 2u) * (time le start)
    let before = vecmin(window * share + (1 - window) * 10)

    let falling = (time ge start) * (time le down) * (v(vdd) lt below)
    let crossed = vecmin(falling * time + (1 - falling) * 1)
    let judged = (time ge crossed + 5u) * (time le returned) * powered
    let judged_points = mean(judged) * length(judged)
    let worst = vecmax(judged * share)

    let later = (time gt returned) * (time lt next) * (share gt 0.5)
    let release = vecmin(later * time + (1 - later) * 1)
    let delay_us = (release - returned) * 1e6

    let good = (before gt 0.9) * (crossed le down) * (judged_points gt 0) * (worst lt 0.1)
    let good = good * (release lt next) * (release - returned ge 0.9 * full_delay)
    if good gt 0
      set verdict = "held"
    else
      set verdict = "missed"
      if broken eq 0
        let missed = missed + 1
      end
    end
    echo "event $fall to $level V: share before $&before, worst $&worst over $&judged_points points, released $&delay_us us after the return, $verdict"
    let start = next
  end
end
echo "missed = $&missed"
.endc
.end

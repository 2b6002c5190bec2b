* tafmon reset on falls into the supply range where the Widlar loop stops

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

* Two runs at code 16, from the corner's supply and from 1.98 V (1.71 V
* where the corner's supply is 1.98 V), since the full delay depends on the
* supply. Outputs are judged down to 0.75 V, so the plateau at 0.80 V counts.
set from = "$&top"
foreach run bias_loss bias_loss_other
  echo "threshold $falling_v" > {$run}_events.txt
  let start = first
  set points = "0 0 20u $from"
  foreach fall 1.2u 1.6u 2.2u
    foreach level 0.85 0.8
      let down = start + $fall
      let up = down + hold
      let returned = up + back
      let next = start + slot
      set points = "$points $&start $from $&down $level $&up $level $&returned $from"
      echo "event name fall_{$fall}_{$from}_to_$level kind fall start $&start down $&down up $&up back $&returned end $&next floor 0.75" >> {$run}_events.txt
      let start = next
    end
  end
  let stop = start + 1u
  alter @vsupply[pwl] = [ $points $&stop $from ]
  save v(vdd) v(rst_n) v(vdd_ok)
  tran 20n $&stop 0 100n
  write {$run}.raw v(vdd) v(rst_n) v(vdd_ok)
  destroy all
  let other = 1.98 - 0.27 * (top ge 1.98)
  set from = "$&other"
end
.endc
.end

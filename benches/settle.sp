* tafmon comparator settling near its trip, in test mode

.include $ROOT/spice/tafmon.spice
.include $ROOT/benches/harness.sp
vsupply supply 0 dc {vdd} pwl(0 {vdd} 1u {vdd})
vimon imon 0 dc 0

.control
source benches/thresholds/falling.ngs
echo "vth_fall_v = $falling_v"

* held 0.5 mV on either side of the trip for 40 us; vdd_ok must settle
* within 8 us, stay put and end on the side of its level
alter vtest_mode_pattern dc = 1
foreach offset 0.0005 -0.0005
  let level = $falling_v + $offset
  set level = "$&level"
  let top = $level + 0.04
  set top = "$&top"
  alter @vsupply[pwl] = [ 0 $top 2e-6 $top 4e-6 $level 44e-6 $level ]
  tran 100n 44e-6 0 100n
  source benches/thresholds/check_start.ngs
  if start_share < 0.5
    echo "Error: vdd_ok is low at $top V, 40 mV above the trip, at the start"
  end
  let above = v(vdd_ok) / v(vdd) gt 0.5
  let changes = 0
  let index = 1
  while index < length(above)
    if time[index - 1] gt 12e-6
      if above[index] ne above[index - 1]
        let changes = changes + 1
      end
    end
    let index = index + 1
  end
  echo "settle_flips = $&changes"
  * and it must end on the side of its level: high above the trip, low below
  let final = above[length(above) - 1]
  let wrong = ($offset gt 0) ne final
  echo "settle_wrong_side = $&wrong"
  destroy all
end
.endc
.end

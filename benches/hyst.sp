* tafmon hysteresis at codes 0, 16 and 31

.include $ROOT/spice/tafmon.spice
.include $ROOT/benches/harness.sp
vsupply supply 0 dc {vdd} pwl(0 {vdd} 1u {vdd})
vimon imon 0 dc 0

.control
foreach code 0 16 31
  let bit = floor($code / 16) - 2 * floor($code / 32)
  alter vforce4 dc = $&bit
  let bit = floor($code / 8) - 2 * floor($code / 16)
  alter vforce3 dc = $&bit
  let bit = floor($code / 4) - 2 * floor($code / 8)
  alter vforce2 dc = $&bit
  let bit = floor($code / 2) - 2 * floor($code / 4)
  alter vforce1 dc = $&bit
  let bit = $code - 2 * floor($code / 2)
  alter vforce0 dc = $&bit

  source benches/thresholds/falling.ngs
  source benches/thresholds/rising.ngs
  let hyst = 1000 * ($rising_v - $falling_v)
  echo "code $code: falling $falling_v V, rising $rising_v V"
  echo "hyst_mv = $&hyst"
  if $code = 0
    set low_v = "$falling_v"
  end
  if $code = 16
    set mid_v = "$falling_v"
  end
  if $code = 31
    set high_v = "$falling_v"
  end
end

* code 16 on the pins lies about half way from code 0 to code 31 only if the
* trim bus reaches the divider in its own bit order
let order = ($mid_v - $low_v) / ($high_v - $low_v)
echo "trim_order = $&order"
.endc
.end

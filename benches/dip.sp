* tafmon reset assertion after a step 50 mV below the falling threshold

.include $ROOT/spice/tafmon.spice
.include $ROOT/benches/harness.sp
.param low=1.5
vsupply supply 0 dc {vdd} pwl(0 0 20u {vdd} 150u {vdd} 150.1u {low} 170u {low})
vimon imon 0 dc 0

.control
source benches/thresholds/falling.ngs
let low = $falling_v - 0.05
echo "vth_fall_v = $falling_v"
alterparam low = $&low
reset

tran 20n 170u 0 50n
let share = v(rst_n) / v(vdd)
meas tran released find share at=149.9u
if released < 0.9
  echo "dip: reset was not released before the step"
else
  meas tran asserted when share=0.5 fall=1 from=150u
  let assert_us = (asserted - 150u) * 1e6
  echo "assert_us = $&assert_us"
end
.endc
.end

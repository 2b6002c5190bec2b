* tafmon recovery from a 1 us dip, trapezoidal integration at 5 ns steps

.include $ROOT/spice/tafmon.spice
.include $ROOT/benches/harness.sp
* Every other macro bench integrates with Gear, because trapezoidal steps of
* 100 ns once flipped the delay's discharge latch. This one keeps the latch
* honest under trapezoidal integration at steps small enough not to ring.
.option method=trap
vsupply supply 0 dc {vdd} pwl(0 0 20u {vdd} 100u {vdd} 100.1u 1.5 101.1u 1.5 101.2u {vdd} 200u {vdd})
vimon imon 0 dc 0

.control
tran 5n 200u 0 5n
let share_ok = v(vdd_ok) / (v(vdd) + 1e-3)
let share_rst = v(rst_n) / (v(vdd) + 1e-3)

* full delay on power-up; early in the ramp the outputs follow the supply,
* so the release is the last before the dip and the trip the last before it
meas tran released when share_rst=0.5 rise=last to=99u
let release_time = released
meas tran tripped when share_ok=0.5 rise=last to=$&release_time
let full_us = (released - tripped) * 1e6
echo "full_delay_us = $&full_us"

* recovery from the dip, against the full delay
meas tran asserted when share_rst=0.5 fall=1 from=100u
meas tran recovered when share_ok=0.5 rise=1 from=100u
meas tran rereleased when share_rst=0.5 rise=1 from=100u
let ratio = (rereleased - recovered) / (released - tripped)
echo "release_ratio = $&ratio"
.endc
.end

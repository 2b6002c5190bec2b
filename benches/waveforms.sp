* tafmon reset timing on a power-up and on a dip, for the datasheet

.include $ROOT/spice/tafmon.spice
.include $ROOT/benches/harness.sp
* a 100 us ramp to 1.8 V, then a 3 us dip to 1.50 V at 200 us
vsupply supply 0 dc {vdd} pwl(0 0 100u 1.8 200u 1.8 200.1u 1.5 203.1u 1.5 203.2u 1.8 300u 1.8)
vimon imon 0 dc 0

.control
tran 20n 300u 0 50n
let share_ok = v(vdd_ok) / (v(vdd) + 1e-3)
let share_rst = v(rst_n) / (v(vdd) + 1e-3)
meas tran tripped when share_ok=0.5 rise=1
meas tran released when share_rst=0.5 rise=1
meas tran recovered when share_ok=0.5 rise=last
meas tran released_again when share_rst=0.5 rise=last
let powerup_release_us = (released - tripped) * 1e6
let dip_release_us = (released_again - recovered) * 1e6
echo "powerup_release_us = $&powerup_release_us"
echo "dip_release_us = $&dip_release_us"
linearize v(vdd) v(vdd_ok) v(rst_n)
wrdata waveforms.txt v(vdd) v(vdd_ok) v(rst_n)
.endc
.end

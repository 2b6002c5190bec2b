* tafmon power-up on a 0 to 1.8 V ramp over 100 us

.include $ROOT/spice/tafmon.spice
.include $ROOT/benches/harness.sp
* the ramp's top is the stated 1.8 V at every corner
vsupply supply 0 dc {vdd} pwl(0 0 100u 1.8 300u 1.8)
vimon vdd imon dc 0

.control
tran 20n 300u 0 50n
let share_ok = v(vdd_ok) / (v(vdd) + 1e-3)
let share_rst = v(rst_n) / (v(vdd) + 1e-3)

meas tran released when share_rst=0.5 rise=last
meas tran tripped when share_ok=0.5 rise=last to=released
let release_us = (released - tripped) * 1e6
echo "release_us = $&release_us"

* reset counts as held while rst_n is under a tenth of the supply; the
* figure is the highest supply before the trip at which it is not, and 0 V
* when it is held from the start
let unheld = (share_rst gt 0.1) * (time lt tripped)
let unheld_supply = v(vdd) * unheld
meas tran unheld_top max unheld_supply
let hold_from_v = unheld_top
echo "hold_from_v = $&hold_from_v"

meas tran current_early find i(vimon) at=110u
meas tran current_final find i(vimon) at=300u
let ibias_error_pct = 100 * abs(current_early - current_final) / abs(current_final)
echo "ibias_error_pct = $&ibias_error_pct"
.endc
.end

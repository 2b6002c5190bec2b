* tafmon quiescent current, released

.include $ROOT/spice/tafmon.spice
.include $ROOT/benches/harness.sp
vsupply supply 0 dc {vdd} pwl(0 0 20u {vdd})
vimon imon 0 dc 0

.control
tran 20n 250u 0 50n
let share = v(rst_n) / v(vdd)
meas tran released find share at=199u
if released < 0.9
  echo "iq: reset was not released"
else
  meas tran supply_current avg i(vsupply) from=200u to=250u
  let iq_ua = -1e6 * supply_current
  echo "iq_ua = $&iq_ua"
end
.endc
.end

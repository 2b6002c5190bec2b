* tafmon release after supply steps and 1 ms ramps to 1.71 and 1.98 V, code 16

.include $ROOT/spice/tafmon.spice
.include $ROOT/benches/harness.sp
.param top=1.71 rise=10n
vsupply supply 0 dc 0 pwl(0 0 {rise} {top})
vimon vdd imon dc 0

.control
set num_threads=1

* steps: the bias, comparator and delay start together
foreach top 1.71 1.98
  alterparam top=$top
  alterparam rise=10n
  reset
  save v(vdd) v(vdd_ok) v(rst_n)
  tran 10n 150u 0 100n
  write release_step_{$top}.raw v(vdd) v(vdd_ok) v(rst_n)
  destroy all
end

* Ramps of 1 ms take steps of at most 100 ns. At 250 ns the sense keeper
* jumped to its held state in one step as the latch's clear input snapped,
* and released reset 13 us after the trip at tt.
foreach top 1.71 1.98
  alterparam top=$top
  alterparam rise=1m
  reset
  save v(vdd) v(vdd_ok) v(rst_n)
  tran 100n 1.15m 0 100n
  write release_ramp_{$top}.raw v(vdd) v(vdd_ok) v(rst_n)
  destroy all
end
.endc
.end

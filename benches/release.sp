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

* Ramps of 1 ms take steps of at most 250 ns, which read the delay within
* 0.04 us of 50 ns steps at tt; 1 us steps read it up to 0.24 us short.
foreach top 1.71 1.98
  alterparam top=$top
  alterparam rise=1m
  reset
  save v(vdd) v(vdd_ok) v(rst_n)
  tran 250n 1.15m 0 250n
  write release_ramp_{$top}.raw v(vdd) v(vdd_ok) v(rst_n)
  destroy all
end
.endc
.end

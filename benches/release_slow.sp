* tafmon release after 100 ms ramps to 1.71 and 1.98 V, code 16

.include $ROOT/spice/tafmon.spice
.include $ROOT/benches/harness.sp
.param top=1.71
vsupply supply 0 dc 0 pwl(0 0 100m {top})
vimon vdd imon dc 0

.control
set num_threads=1

* steps of at most 1 us read the delay up to 0.24 us short at tt
foreach top 1.71 1.98
  alterparam top=$top
  reset
  save v(vdd) v(vdd_ok) v(rst_n)
  tran 1u 100.2m 0 1u
  write release_slow_{$top}.raw v(vdd) v(vdd_ok) v(rst_n)
  destroy all
end
.endc
.end

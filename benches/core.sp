* tafmon core: comparator response to a 31 mV tap step, biased by its own Widlar source

.param vsup = {min(vdd, 1.57)}
.param vlevel = 1.0
.param overdrive = 0.031
.csparam vsup = {vsup}

vsupply supply 0 pwl(0 0 20u {vsup})
rsupply supply vdd 1

xbias vdd 0 nbias pbias 0 tafmon_bias

* reference follows the supply until it settles
bref refsource 0 v = min(v(supply), {vlevel})
rref refsource vref 10k
cref vref 0 20f

* divider tap behind its source resistance, stepped down through the trip at 60 us
vtap tapsource 0 pwl(0 0 20u {vlevel + overdrive} 60u {vlevel + overdrive}
+ 60.01u {vlevel - overdrive} 100u {vlevel - overdrive})
rtap tapsource tap 200k
ctap tap 0 5f

xdut vdd 0 tap vref nbias ok tafmon_comparator

* delay input, hysteresis gate and vdd_ok port
cok ok 0 70f

.control
set num_threads=1
save v(ok)
tran 10n 100u

let half = vsup/2
meas tran before find v(ok) at=59.9u
meas tran after find v(ok) at=99.9u
if (before lt 0.9*vsup) | (after gt 0.1*vsup)
  echo "core: ok was not high before the step and low at the end"
  echo "response_us = failed"
else
  meas tran edge when v(ok)=$&half fall=last from=60u
  let response_us = (edge - 60.005u)*1e6
  echo "response_us = $&response_us"
end
.endc
.end

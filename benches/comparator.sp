comparator block bench

.param ratio = {1/1.62}
.param vlevel = 1.0
.param vresponse = {min(vdd, 1.57)}
.param vresolve = {min(vdd, 1.62)}
.param trip = {vlevel}
.csparam vlevel = {vlevel}
.csparam vresolve = {vresolve}
.csparam half_vdd = {vdd/2}
.csparam half_response = {vresponse/2}
.csparam half_resolve = {vresolve/2}

* supply: slow ramp from 0, then held levels for each test
vsupply supply 0 dc {vdd} pwl(0 0 400u 1.98 420u 1.98 421u {vresponse} 500u {vresponse}
+ 501u {vresolve} 600u {vresolve} 601u {vdd} 665u {vdd})
rsupply supply vdd 1

* reference follows the supply until it settles
bref refsource 0 v = min(v(supply), {vlevel})
rref refsource vref 10k
cref vref 0 20f

* tap tracks the supply on the ramp, then steps around the trip point
vtap tapsource 0 dc {vlevel} pwl(0 0 400u {1.98*ratio} 420u {1.98*ratio}
+ 421u {trip+0.1} 440u {trip+0.1} 440.01u {trip-0.031}
+ 460u {trip-0.031} 460.01u {trip-0.1} 480u {trip-0.1} 480.01u {trip+0.031}
+ 500u {trip+0.031} 500.01u {trip-0.1} 520u {trip-0.1} 520.01u {trip+0.6m}
+ 550u {trip+0.6m} 550.01u {trip+0.1} 570u {trip+0.1} 570.01u {trip-0.6m}
+ 600u {trip-0.6m} 600.01u {trip+0.1} 640u {trip+0.1} 640.01u {trip-0.1} 665u {trip-0.1})
rtap tapsource tap 200k
ctap tap 0 5f

* the bias block is not in this bench: its nominal current at the corner,
* 0.36 uA at -40 C, 0.45 uA at 27 C and 0.575 uA at 85 C, feeds a unit diode
bbias 0 nbias i = temper < -10 ? 0.36u : temper > 60 ? 0.575u : 0.45u
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

xdut vdd 0 tap vref nbias ok tafmon_comparator

* delay input, hysteresis gate and vdd_ok port
cok ok 0 70f

.control
set num_threads=1
save v(supply) v(vdd) v(ok) v(tapsource) i(vsupply)

* offset at the corner supply, slow dc sweeps down and up
let sweep_high = vlevel + 0.03
let sweep_low = vlevel - 0.03
dc vtap $&sweep_high $&sweep_low -0.1m
meas dc trip_down find v(tapsource) when v(ok)=$&half_vdd fall=1
dc vtap $&sweep_low $&sweep_high 0.1m
meas dc trip_up find v(tapsource) when v(ok)=$&half_vdd rise=1

* trip point at the resolve supply, so that the small steps straddle it
alter vsupply dc=$&vresolve
dc vtap $&sweep_high $&sweep_low -0.1m
meas dc trip_resolve_down find v(tapsource) when v(ok)=$&half_resolve fall=1
dc vtap $&sweep_low $&sweep_high 0.1m
meas dc trip_resolve_up find v(tapsource) when v(ok)=$&half_resolve rise=1
let trip_resolve = (dc3.trip_resolve_down + dc4.trip_resolve_up)/2
alterparam trip = $&trip_resolve
reset

tran 10n 665u
let okmargin = v(ok) - 0.5*v(vdd)

* ramp: ok low from 0.8 V of supply up to the threshold
* The check starts at 0.8 V because the forced bias lets the sink outpull the second
* stage below about 0.6 V at tt (0.76 V at ss_cold), so ok follows the supply there.
meas tran ramp_margin find okmargin at=161.6u
meas tran ramp_trip_v find v(supply) when okmargin=0 rise=1 from=161.6u to=420u
if ramp_margin > 0
  echo ramp_trip_v = failed
end

* the last edge of ok in each window, which must end in the right state
meas tran edge_fall when v(ok)=$&half_response fall=last from=440u to=460u
meas tran edge_rise when v(ok)=$&half_response rise=last from=480u to=500u
meas tran edge_resolve_rise when v(ok)=$&half_resolve rise=last from=520u to=550u
meas tran edge_resolve_fall when v(ok)=$&half_resolve fall=last from=570u to=600u
meas tran end_fall find okmargin at=459u
meas tran end_rise find okmargin at=499u
meas tran end_resolve_rise find okmargin at=549u
meas tran end_resolve_fall find okmargin at=599u
if end_fall > 0 | end_rise < 0
  echo response_us = failed
end
if end_resolve_rise < 0 | end_resolve_fall > 0
  echo resolve_us = failed
end
let response_fall_us = 1e6*(edge_fall - 440.005u)
let response_rise_us = 1e6*(edge_rise - 480.005u)
let resolve_rise_us = 1e6*(edge_resolve_rise - 520.005u)
let resolve_fall_us = 1e6*(edge_resolve_fall - 570.005u)
let response_us = (response_fall_us + response_rise_us + abs(response_fall_us - response_rise_us))/2
let resolve_us = (resolve_rise_us + resolve_fall_us + abs(resolve_rise_us - resolve_fall_us))/2

* supply current at the corner supply, the larger of the two states
meas tran current_high avg i(vsupply) from=625u to=635u
meas tran current_low avg i(vsupply) from=655u to=665u
let icmp_ua = -1e6*(current_high + current_low - abs(current_high - current_low))/2

let offset_mv = 1e3*((dc1.trip_down + dc2.trip_up)/2 - vlevel)
print offset_mv response_us resolve_us icmp_ua
print response_fall_us response_rise_us resolve_rise_us resolve_fall_us
.endc

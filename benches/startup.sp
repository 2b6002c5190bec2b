tafmon_bias start-up on fast and slow supply ramps

.param ramp=1u
vsupply supply 0 pwl 0 0 {ramp} {vdd}
rsupply supply vdd 1
vfix fix 0 0.6
vimon fix imon 0

xdut vdd 0 nbias pbias imon tafmon_bias

* comparator tail and sinks, delay charging unit, all on the ramping supply
xn1 vdd nbias 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn2 vdd nbias 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn3 vdd nbias 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp1 0 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
cnbias nbias 0 20f
cpbias pbias 0 20f

* copy of the injector MP4 at its own gate and drain voltages, so that its
* current into nbias is read on the extracted netlist too, where devices are
* renumbered and @ probes do not reach it
einject_gate inject_gate 0 xdut.sense 0 1
einject_drain inject_drain 0 nbias 0 1
xinject inject_meter inject_gate vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vinject inject_meter inject_drain 0

.control
set num_threads=1
save i(vimon) i(vinject)
let ramps = vector(2)
let ramps[0] = 1u
let ramps[1] = 10m
let steps = vector(2)
let steps[0] = 10n
let steps[1] = 1u
let k = 0
repeat 2
  let ramp = ramps[k]
  let early = ramp + 10u
  let late = ramp + 200u
  let stop = ramp + 210u
  let step = steps[k]
  alterparam ramp = $&ramp
  reset
  tran $&step $&stop uic
  let ifinal = 1
  let iearly = 0
  let ileak = 1
  meas tran ifinal avg i(vimon) from=$&late to=$&stop > /dev/null
  meas tran iearly find i(vimon) at=$&early > /dev/null
  meas tran ileak avg i(vinject) from=$&late to=$&stop > /dev/null
  let ibias_error_pct = 100*abs(iearly - ifinal)/abs(ifinal)
  if abs(ifinal) < 50n
    let ibias_error_pct = 100
  end
  let startup_leak_na = 1e9*ileak
  echo "ibias_error_pct = $&ibias_error_pct"
  echo "startup_leak_na = $&startup_leak_na"
  echo "ramp $&ramp s: early $&iearly A, final $&ifinal A"
  destroy all
  let k = k + 1
end
.endc
.end

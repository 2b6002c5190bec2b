tafmon_bias start-up on fast and slow supply ramps

.param ramp=1u
vsupply supply 0 pwl 0 0 {ramp} {vdd}
rsupply supply vdd 1
vload load 0 {vdd}
vfix fix 0 0.6
vimon fix imon 0

xdut vdd 0 nbias pbias imon tafmon_bias

* comparator tail and sinks, delay charging unit
xn1 load nbias 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn2 load nbias 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn3 load nbias 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp1 0 pbias load load sky130_fd_pr__pfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
cnbias nbias 0 20f
cpbias pbias 0 20f

.control
set num_threads=1
save i(vimon)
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
  meas tran ifinal avg i(vimon) from=$&late to=$&stop > /dev/null
  meas tran iearly find i(vimon) at=$&early > /dev/null
  let ibias_error_pct = 100*abs(iearly - ifinal)/abs(ifinal)
  if abs(ifinal) < 50n
    let ibias_error_pct = 100
  end
  echo "ibias_error_pct = $&ibias_error_pct"
  echo "ramp $&ramp s: early $&iearly A, final $&ifinal A"
  destroy all
  let k = k + 1
end
.endc
.end

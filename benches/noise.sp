* tafmon threshold noise at the falling threshold, code 16, test mode

* The divider's share is found by doubling it: a plain resistor equal to the
* divider's source resistance, in series with the comparator's input, adds
* the same thermal noise again. Its pole with the pair's gate capacitance is
* far above the comparator's band.
xbias vdd 0 nbias pbias imon tafmon_bias
xdivider vdd 0 trim0 trim1 trim2 trim3 trim4 vdd_ok test_mode 0 tap_divider tafmon_divider
rthermal tap_divider tap 1m
xcomparator vdd 0 tap vref nbias vdd_ok tafmon_comparator
cvdd_ok vdd_ok 0 52f

vsupply vdd 0 dc 1.62 ac 1
vreference vref 0 dc 1.0
vimon imon 0 dc 0
vtrim4 trim4 vdd dc 0
vtrim3 trim3 0 dc 0
vtrim2 trim2 0 dc 0
vtrim1 trim1 0 dc 0
vtrim0 trim0 0 dc 0
vtest_mode test_mode vdd dc 0
itest 0 tap_divider dc 0

.control
set num_threads=1

* source resistance of the divider at the tap; vectors of one analysis
* vanish at the next, so values are carried in variables
op
set tap_open = "$&v(tap_divider)"
alter itest dc = 1n
op
let source_ohm = (v(tap_divider) - $tap_open) / 1n
set source_ohm = "$&source_ohm"
let source_kohm = source_ohm / 1000
echo "source_kohm = $&source_kohm"
alter itest dc = 0

* supply at the comparator's trip, by bisection on operating points
set low = 1.45
set high = 1.98
repeat 32
  let middle = ($low + $high) / 2
  set level = "$&middle"
  alter vsupply dc = $level
  op
  let share = v(vdd_ok) / v(vdd)
  if share > 0.5
    set high = $level
  else
    set low = $level
  end
  destroy all
end
let trip = ($low + $high) / 2
set trip = "$&trip"
alter vsupply dc = $trip
op
let reference_error = abs(v(vref) - 1.0) + abs(v(vdd) - $trip)
let bias_alive = v(nbias) gt 0.2
let first_stage = v(xcomparator.first_stage)
echo "trip_v = $&trip"
echo "trip_first_stage_v = $&first_stage"
if bias_alive < 0.5
  echo "Error: the bias is not running at the trip, $&trip V"
end
if reference_error > 1m
  echo "Error: the operating point at the trip is not the bench's"
end

* input-referred at the supply: output noise over the low-frequency gain,
* 1 Hz to 1 GHz; KLU has no noise analysis
option sparse
noise v(xcomparator.first_stage) vsupply dec 20 1 1g
setplot noise1
let gain = onoise_spectrum[0] / inoise_spectrum[0]
set gain = "$&gain"
echo "first_stage_gain = $&gain"
setplot noise2
let total_uv = 1e6 * onoise_total / $gain
set total_uv = "$&total_uv"
echo "noise_uv = $total_uv"

* the divider's noise doubled
alter rthermal resistance = $source_ohm
noise v(xcomparator.first_stage) vsupply dec 20 1 1g
setplot noise3
let gain = onoise_spectrum[0] / inoise_spectrum[0]
set gain = "$&gain"
setplot noise4
let doubled_uv = 1e6 * onoise_total / $gain
let divider_uv = sqrt(doubled_uv^2 - $total_uv^2)
let comparator_uv = sqrt($total_uv^2 - divider_uv^2)
echo "divider_noise_uv = $&divider_uv"
echo "comparator_noise_uv = $&comparator_uv"
.endc
.end

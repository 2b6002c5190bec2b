divider trip voltages at every code

* supply and inputs
vsup supply 0 dc {vdd}
rsup supply vdd 1
vt0 drive0 0 dc 0
vt1 drive1 0 dc 0
vt2 drive2 0 dc 0
vt3 drive3 0 dc 0
vt4 drive4 0 dc 0
vok drive_ok 0 dc 0
vtest drive_test 0 dc 0
vcentre drive_centre 0 dc 0
rt0 drive0 trim0 1k
rt1 drive1 trim1 1k
rt2 drive2 trim2 1k
rt3 drive3 trim3 1k
rt4 drive4 trim4 1k
rok drive_ok ok 1k
rtest drive_test test_mode 1k
rcentre drive_centre centre 1k

xdut vdd 0 trim0 trim1 trim2 trim3 trim4 ok test_mode centre tap tafmon_divider

* comparator input
xload load_drain tap load_tail 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
vload load_drain 0 dc 1.2
iload load_tail 0 dc 0.6u
cload tap 0 20f

.control
set num_threads=1
save v(tap) v(supply) i(vsup)
op
setplot const
let high = op1.v(supply)
destroy all
let stop = 1.98
if high > stop
  let stop = high
end
let fall = vector(32)
let rise = vector(32)
let centred = vector(32)
let missing = 0

* falling trip with ok high, rising with ok low, centred in test mode with
* the centring segment in
* lets between dc and destroy name the const plot, so that the loop state survives
let state = 0
while state < 3
  let level = high * (state eq 0)
  alter vok dc = $&level
  let level = high * (state eq 2)
  alter vtest dc = $&level
  alter vcentre dc = $&level
  let code = 0
  while code < 32
    let level = high * (code - 2 * floor(code / 2))
    alter vt0 dc = $&level
    let level = high * (floor(code / 2) - 2 * floor(code / 4))
    alter vt1 dc = $&level
    let level = high * (floor(code / 4) - 2 * floor(code / 8))
    alter vt2 dc = $&level
    let level = high * (floor(code / 8) - 2 * floor(code / 16))
    alter vt3 dc = $&level
    let level = high * floor(code / 16)
    alter vt4 dc = $&level
    * the tap is linear in vdd, so a coarse step interpolates exactly, and each
    * dc point costs a whole operating point in the hs compatibility mode
    dc vsup 1.50 $&stop 0.06
    let trip = -1
    meas dc trip when v(tap)=1.0 cross=1
    if trip < 0
      echo no crossing at code $&code, ok state $&state
      let const.missing = missing + 1
    end
    if state = 0
      let const.fall[code] = trip
    end
    if state = 1
      let const.rise[code] = trip
    end
    if state = 2
      let const.centred[code] = trip
    end
    destroy all
    let code = code + 1
  end
  let state = state + 1
end

* supply current at 1.8 V, code 16, ok high
alter vsup dc = 1.8
alter vok dc = 1.8
alter vtest dc = 0
alter vcentre dc = 0
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 1.8
let idiv_ua = 0
tran 10n 2u
let supply_current = 0
meas tran supply_current avg i(vsup) from=1u to=2u
let const.idiv_ua = -1e6 * supply_current
destroy all

if missing = 0
  let steps = 1e3 * (fall[1,31] - fall[0,30])
  let step_max_mv = vecmax(abs(steps))
  let step_min_mv = vecmin(steps)
  let range_mv = 1e3 * (fall[31] - fall[0]) / 2
  let vth16_v = fall[16]
  let hyst0_mv = 1e3 * (rise[0] - fall[0])
  let hyst16_mv = 1e3 * (rise[16] - fall[16])
  let hyst31_mv = 1e3 * (rise[31] - fall[31])
  echo step_max_mv = $&step_max_mv
  echo step_min_mv = $&step_min_mv
  echo range_mv = $&range_mv
  echo vth16_v = $&vth16_v
  echo hyst_div0_mv = $&hyst0_mv
  echo hyst_div16_mv = $&hyst16_mv
  echo hyst_div31_mv = $&hyst31_mv
  let code = 0
  while code < 32
    * in mV from 1.620 V, because echo keeps six digits
    let falling = 1e3 * (fall[code] - 1.62)
    let rising = 1e3 * (rise[code] - 1.62)
    let centring = 1e3 * (centred[code] - 1.62)
    echo divider: code $&code falling $&falling rising $&rising mV from 1.620 V
    echo divider: code $&code centred $&centring mV from 1.620 V
    let code = code + 1
  end

  * centring offset as a share of the local step, at both ends and mid-range
  let local_step = fall[1] - fall[0]
  let centre_share = (fall[0] - centred[0]) / local_step
  echo centre_share = $&centre_share
  let local_step = (fall[17] - fall[15]) / 2
  let centre_share = (fall[16] - centred[16]) / local_step
  echo centre_share = $&centre_share
  let local_step = fall[31] - fall[30]
  let centre_share = (fall[31] - centred[31]) / local_step
  echo centre_share = $&centre_share
  let centre_offset_mv = 1e3 * (fall[16] - centred[16])
  echo centre_offset_mv = $&centre_offset_mv
else
  echo $&missing sweeps found no crossing
end
if idiv_ua > 0
  echo idiv_ua = $&idiv_ua
end
.endc

.end

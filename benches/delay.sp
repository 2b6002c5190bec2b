tafmon_delay with its own bias

.param tr=10u vtop={vdd} tc=1 vlow=0 follow=0
.param t1=100u t2=250u t3=260u t4=400u t5=400.2u

vsupply_b supply_b 0 pwl 0 0 {tr} {vtop} {tc} {vtop} {tc+100n} {vlow} {tc+20.1u} {vlow} {tc+21.1u} {vtop}
rsupply_b supply_b vdd_bias 1
vsupply_d supply_d 0 pwl 0 0 {tr} {vtop} {tc} {vtop} {tc+100n} {vlow} {tc+20.1u} {vlow} {tc+21.1u} {vtop}
rsupply_d supply_d vdd 1

* ok as a logic level, or following vdd for the collapse cases
vokpwl okpwl 0 pwl 0 0 {t1} 0 {t1+1n} 1 {t2} 1 {t2+1n} 0 {t3} 0 {t3+1n} 1 {t4} 1 {t4+1n} 0 {t5} 0 {t5+1n} 1
bok okdrive 0 v = v(vdd) * ({follow} + (1 - {follow}) * v(okpwl))
rok okdrive ok 1k

xbias vdd_bias 0 nbias pbias 0 tafmon_bias
xdut vdd 0 ok nbias pbias vref rst_n vdd_ok tafmon_delay
breference reference 0 v = min(v(vdd), 1.0)
rreference reference vref 10k
cvdd_ok vdd_ok 0 52f

* comparator tail and sinks on nbias, fed from the bias's own supply as
* they are in the macro, and wire on both bias nets
xn1 vdd_bias nbias 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn2 vdd_bias nbias 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn3 vdd_bias nbias 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
cnbias nbias 0 20f
cpbias pbias 0 20f
crst rst_n 0 0.5p

.control
set num_threads=1
let fail = 1e6

* release, discharge, second release, short pulse
save v(vdd) v(rst_n) v(xdut.ramp) v(xdut.discharge) i(vsupply_d)
tran 10n 480u uic
let share = v(rst_n) / (v(vdd) + 1e-3)
let released = fail
let emptied = fail
let released_again = fail
let pulse_asserted = fail
let pulse_released = 0
let charge_start = fail
let current = fail
meas tran released when share=0.5 rise=1 from=100u > /dev/null
meas tran emptied when v(xdut.ramp)=0.1 fall=1 from=250u > /dev/null
meas tran released_again when share=0.5 rise=1 from=260u > /dev/null
meas tran charge_start when v(xdut.discharge)=0.9 fall=1 from=260u > /dev/null
meas tran ramp_at_start find v(xdut.ramp) at=charge_start > /dev/null
meas tran pulse_asserted when share=0.5 fall=1 from=400u to=401u > /dev/null
meas tran pulse_released when share=0.5 rise=1 from=400.2u > /dev/null
meas tran current avg i(vsupply_d) from=235u to=249u > /dev/null
meas tran ramp_top find v(xdut.ramp) at=235u > /dev/null
let delay_us = (released - 100u) * 1e6
let discharge_us = (emptied - 250u) * 1e6
let second_delay_us = (released_again - 260u) * 1e6
let short_pulse_delay_us = (pulse_released - 400.2u) * 1e6
if pulse_asserted > 401u
  let short_pulse_delay_us = 0
end
let ramp_at_release_mv = ramp_at_start * 1e3
let idle_ua = -current * 1e6
echo "delay_us = $&delay_us"
echo "discharge_us = $&discharge_us"
echo "second_delay_us = $&second_delay_us"
echo "short_pulse_delay_us = $&short_pulse_delay_us"
echo "ramp_at_release_mv = $&ramp_at_release_mv"
echo "idle_ua = $&idle_ua"
echo "ramp at idle: $&ramp_top V"
destroy all

* hold on a slow ramp with ok low
alterparam tr=100u
alterparam vtop=1.8
alterparam t1=1
reset
save v(vdd) v(rst_n)
tran 10n 110u uic
let unheld = (v(vdd) >= 0.1) * (v(rst_n) > 0.1 * v(vdd))
* the ramp rises monotonically, so the highest unheld supply is the last
let hold_from_v = vecmax(unheld * v(vdd))
if hold_from_v < 0.1
  let hold_from_v = 0.1
end
if time[length(time) - 1] < 109u
  let hold_from_v = fail
end
echo "hold_from_v = $&hold_from_v"
destroy all

* supply collapse, ok following vdd or low from the fall to 1.1 us after the return
alterparam tr=10u
alterparam vtop={vdd}
alterparam tc=200u
alterparam t1=20u
alterparam t2=200.05u
alterparam t3=222.2u
alterparam t4=500u
alterparam t5=500.2u
foreach follow 1 0
  alterparam follow=$follow
  if $follow = 1
    set lows = ( 0.5 0.9 0 )
    set okname = "ok high"
  else
    set lows = ( 0.5 0.9 )
    set okname = "ok low"
  end
  foreach low $lows
    alterparam vlow=$low
    reset
    save v(vdd) v(rst_n) v(xdut.ramp) v(xdut.kill) v(xdut.keep)
    tran 10n 341.1u uic
    let share = v(rst_n) / (v(vdd) + 1e-3)
    let before = fail
    let during = fail
    let after = 0
    meas tran before find share at=199u > /dev/null
    meas tran during find v(rst_n) at=220u > /dev/null
    meas tran ramp_low find v(xdut.ramp) at=220u > /dev/null
    let returned = 1
    meas tran returned find share at=221.2u > /dev/null
    meas tran keep_low find v(xdut.keep) at=220u > /dev/null
    meas tran kill_low find v(xdut.kill) at=220u > /dev/null
    meas tran after when share=0.5 rise=1 from=221.1u > /dev/null
    let collapse_delay_us = (after - 221.1u) * 1e6
    if returned > 0.1
      let collapse_delay_us = 0
    end
    let collapse_rst_n_v = during
    * reset must stay below a tenth of vdd from 0.9 v on, down and back up, until 10 us after the return
    let watched = (time >= 200.5u) * (time <= 231.1u) * (v(vdd) >= 0.89)
    let collapse_return_share = vecmax(watched * share)
    echo "collapse to $low V, $okname: rst_n share before $&before, ramp $&ramp_low V, keep $&keep_low V, kill $&kill_low V, rst_n share after return $&returned"
    echo "collapse_rst_n_v = $&collapse_rst_n_v"
    echo "collapse_return_share = $&collapse_return_share"
    echo "collapse_delay_us = $&collapse_delay_us"
    destroy all
  end
end
.endc
.end

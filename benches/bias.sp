tafmon_bias operating point after power-up

vsupply supply 0 pwl 0 0 10u {vdd}
rsupply supply vdd 1
vdut vdd vdd_dut 0
vfix fix 0 0.6
vimon fix imon 0

xdut vdd_dut 0 nbias pbias imon tafmon_bias

* comparator tail and sinks, delay charging unit, all on the ramping supply
xn1 vdd nbias 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn2 vdd nbias 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn3 vdd nbias 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp1 0 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
cnbias nbias 0 20f
cpbias pbias 0 20f

* copies of M1 and of the injector MP4 at their own terminal voltages, read
* through 0 V sources, so that the figures hold on the extracted netlist too
ediode_drain diode_drain 0 nbias 0 1
xdiode diode_meter nbias 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vdiode diode_drain diode_meter 0
einject_gate inject_gate 0 xdut.sense 0 1
einject_drain inject_drain 0 nbias 0 1
xinject inject_meter inject_gate vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vinject inject_meter inject_drain 0

.control
set num_threads=1
save v(xdut.rs) i(vdut) i(vimon) i(vdiode) i(vinject)
tran 0.1u 300u uic
let fail = 1e6
let ib = fail
let vrs = fail
let iinj = fail
let isup = fail
let imon = fail
meas tran ib avg i(vdiode) from=290u to=300u > /dev/null
meas tran vrs avg v(xdut.rs) from=290u to=300u > /dev/null
meas tran iinj avg i(vinject) from=290u to=300u > /dev/null
meas tran isup avg i(vdut) from=290u to=300u > /dev/null
meas tran imon avg i(vimon) from=290u to=300u > /dev/null
let ibias_ua = ib*1e6
let irs_mv = vrs*1e3
let istart_na = iinj*1e9
let iq_ua = isup*1e6
let imon_ua = imon*1e6
echo "ibias_ua = $&ibias_ua"
echo "irs_mv = $&irs_mv"
echo "istart_na = $&istart_na"
echo "iq_ua = $&iq_ua"
echo "imon_ua = $&imon_ua"
.endc
.end

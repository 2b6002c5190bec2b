tafmon_bias operating point after power-up

vsupply supply 0 pwl 0 0 10u {vdd}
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
save v(vdd) v(nbias) v(pbias) v(xdut.rs) i(vsupply) i(vimon)
+ @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmp4.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmn3a.msky130_fd_pr__nfet_01v8[id]
tran 0.1u 300u uic
let fail = 1e6
let ib = fail
let vrs = fail
let iinj = fail
let ileak = fail
let isup = fail
let imon = fail
meas tran ib avg @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id] from=290u to=300u > /dev/null
meas tran vrs avg v(xdut.rs) from=290u to=300u > /dev/null
meas tran iinj avg @m.xdut.xmp4.msky130_fd_pr__pfet_01v8[id] from=290u to=300u > /dev/null
meas tran ileak avg @m.xdut.xmn3a.msky130_fd_pr__nfet_01v8[id] from=290u to=300u > /dev/null
meas tran isup avg i(vsupply) from=290u to=300u > /dev/null
meas tran imon avg i(vimon) from=290u to=300u > /dev/null
let ibias_ua = ib*1e6
let irs_mv = vrs*1e3
let istart_na = (abs(iinj) + abs(ileak))*1e9
let iq_ua = -isup*1e6
let imon_ua = imon*1e6
echo "ibias_ua = $&ibias_ua"
echo "irs_mv = $&irs_mv"
echo "istart_na = $&istart_na"
echo "iq_ua = $&iq_ua"
echo "imon_ua = $&imon_ua"
.endc
.end

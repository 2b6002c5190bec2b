v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {charging, half the widlar current} 0 -240 0 0 0.3 0.3 {}
T {discharge latch, cleared once the ramp is empty} 420 -240 0 0 0.3 0.3 {}
T {schmitt trigger} 2060 -240 0 0 0.3 0.3 {}
T {output} 2420 -240 0 0 0.3 0.3 {}
T {vdd_ok gate} 3200 -240 0 0 0.3 0.3 {}
T {inverter and three-input nor:
minimum sizes, p twice n; drive
one flip-flop input and 60 ff} 3200 -180 0 0 0.2 0.2 {}
T {mgnk 0.42/0.15: holds vdd_ok low
from the collapse guard's reservoir,
since the nor has no supply then} 3200 730 0 0 0.2 0.2 {}
T {bias-loss detector} -100 1020 0 0 0.3 0.3 {}
T {collapse guard, runs from its own reservoir} 840 1020 0 0 0.3 0.3 {}
T {reference guard, loads vref with one gate} 2120 1020 0 0 0.3 0.3 {}
T {mvpa, mvpb 5/2: one bias unit each,
like mpc} 2120 1640 0 0 0.2 0.2 {}
T {mvna 1/1 on vref: present above
0.51 v at sf, 85 c to 0.67 v at fs, -40 c} 2120 1710 0 0 0.2 0.2 {}
T {mvc 5 x 5 um: keeps armed low until
the bias runs, then delays it 0.3 us} 2460 1640 0 0 0.2 0.2 {}
T {mvnl, mvnk 0.42/1: empty armed on
a loss of bias or a collapse, so vdd_ok
waits for the bias when the supply returns} 2460 1710 0 0 0.2 0.2 {}
T {mps 1/0.15: switch,
off while discharging} 60 -180 0 0 0.2 0.2 {}
T {mpc, mcd 5/2 mult 2, in series:
one unit's current on four units'
area, for half the mirror mismatch} 60 -100 0 0 0.2 0.2 {}
T {mpe 0.42/10: weak, so empty
rises slowly and the ramp
ends near 0 v} 420 -180 0 0 0.2 0.2 {}
T {mr, mq, mh: nand gates at minimum size,
since each drives two gates and its
edges are not timed} 680 -180 0 0 0.2 0.2 {}
T {mt1, mt2 lvt 0.42/1: long for little
crowbar, lvt so that a low sense_b
sets trigger from 0.5 v at ss, -40 c} 2060 -180 0 0 0.2 0.2 {}
T {mo1: p twice n, trips near mid-supply
mo2: lvt p, reset from 0.75 v at ss, -40 c,
long for low leakage
mo3: drives 0.5 pf in about 2 ns} 2420 -180 0 0 0.2 0.2 {}
T {mnd 1/0.5: empties the
ramp in about 70 ns} 60 730 0 0 0.2 0.2 {}
T {cd 52 x 52 um, 5.4 pf: at mean ± 3
sigma the release keeps about 5 us from
either end of 15 to 60 us at ss, -40 c
and at ff, 85 c} 60 800 0 0 0.2 0.2 {}
T {c1, c2, c3: ramp, pbias and ok wires,
50, 40 and 30 um at 0.2 ff/um} 60 870 0 0 0.2 0.2 {}
T {mne 1/0.15: strong,
trips low on the ramp} 420 730 0 0 0.2 0.2 {}
T {ce 5 x 5 um: hold-off
for the ramp tail} 420 800 0 0 0.2 0.2 {}
T {mnh 0.42/0.15: kill above vdd
beats mhpa and mhpb} 1700 730 0 0 0.2 0.2 {}
T {mnlh 0.42/0.15: sets the latch
while the bias is lost} 1700 800 0 0 0.2 0.2 {}
T {mt3, mt4 0.42/1: long like mt1, mt2} 2060 730 0 0 0.2 0.2 {}
T {mt5 0.42/1: sets the upper
threshold, about 0.65 vdd} 2060 780 0 0 0.2 0.2 {}
T {mt6 0.42/1: sets the lower
threshold on a falling input} 2060 850 0 0 0.2 0.2 {}
T {mny 1/0.15: beats mo3p at 0.9 v
while vdd is down} 2700 730 0 0 0.2 0.2 {}
T {mnlr 1/0.15: asserts reset once
the bias is lost, beats mo3p} 2700 800 0 0 0.2 0.2 {}
T {mwp, mwn: hold rst_n low while
the latch is set; mo3p and mwp
4/0.15 in series drive like the
2/0.15 pull-up they replace} 2700 870 0 0 0.2 0.2 {}
T {mpl lvt 0.42/20, gate on pbias:
0.09 to 0.31 of mnl's current
while the bias runs, and
about 30 na at 0.9 v, ss, -40 c
once it has gone} 260 1140 0 0 0.2 0.2 {}
T {mnl 10/1 mult 2 on nbias: two bias
units, so a 30 mv dip of nbias
after a fast fall still leaves
it the stronger at ff, -40 c} 260 1380 0 0 0.2 0.2 {}
T {c4: nbias wire, 40 um} -90 1530 0 0 0.2 0.2 {}
T {mpk 0.42/20: weak, so keep
lags a fast fall of vdd} 960 1115 0 0 0.2 0.2 {}
T {ck 16 x 16 um: holds
kill high for 20 us
at 0.5 v} 880 1480 0 0 0.2 0.2 {}
T {mpd lvt 1/0.5: conducts
once vdd is 0.5 v
below keep} 1215 1240 0 0 0.2 0.2 {}
T {mnk 0.42/10: weak
pull-down, loses to mpd} 1215 1520 0 0 0.2 0.2 {}
T {mnx 1/0.5: empties the
ramp without bias} 1580 1545 0 0 0.2 0.2 {}
T {mnlx 1/0.5: empties the ramp
once the bias is lost, so the
output does not fight mnlr
at 0.9 v} 1900 1420 0 0 0.2 0.2 {}
T {ramp sense} 2340 1640 0 0 0.3 0.3 {}
T {mkp lvt 2/2 against mkn 2/1 on nbias,
a fifth of a unit: sense falls once the
ramp is a vsg below vdd, and that vsg is
largest where the current is least (ss,
-40 c), so the corners' delays draw in} 2960 1740 0 0 0.2 0.2 {}
T {mkip, mkin 0.42/1: regular p, so
sense_b stays low at a low supply,
where mkp holds sense at vdd} 2960 1900 0 0 0.2 0.2 {}
T {mkrp, mkdp, mkrn, mkdn 0.42/1: hold sense_b
high from the release until the latch
discharges. A dip that the comparator misses
pulls the ramp down to the dip plus a diode
through mcd's drain, below the sense level
once the supply is back} 2960 2000 0 0 0.2 0.2 {}
T {mpu 5/2, gate on vss, against mnu
10/1 on nbias: headroom falls once
a regular pmos at the full supply
carries less than one bias unit,
below which the widlar loop stops} 300 1480 0 0 0.2 0.2 {}
T {mpb lvt 0.42/1: raises lost as
soon as headroom falls, while a
fast fall leaves nbias and mnl
on for microseconds} 620 1130 0 0 0.2 0.2 {}
N -100 0 3000 0 {}
N -100 700 3000 700 {}
N -100 1100 1700 1100 {}
N 1700 1100 2900 1100 {}
N -100 1600 1900 1600 {}
N 1900 1600 2900 1600 {}
N 120 0 120 70 {}
N 120 130 120 150 {}
N 120 150 120 170 {}
N 120 100 140 100 {}
N 140 100 140 0 {}
N 120 200 140 200 {}
N 140 200 140 100 {}
N 120 230 120 240 {}
N 120 270 140 270 {}
N 140 270 140 200 {}
N 60 200 60 270 {}
N 60 270 80 270 {}
N 120 300 120 470 {}
N 120 530 120 700 {}
N 120 500 140 500 {}
N 140 500 140 700 {}
N 40 100 80 100 {}
N 40 100 40 500 {}
N 40 500 80 500 {}
N 40 500 40 660 {}
N 40 660 1260 660 {}
N -100 200 -40 200 {}
N -40 200 80 200 {}
N -40 200 -40 230 {}
N -40 290 -40 700 {}
N -100 620 0 620 {}
N 0 680 0 700 {}
N 600 620 660 620 {}
N 660 620 1060 620 {}
N 120 300 220 300 {}
N 220 300 220 420 {}
N 220 480 220 700 {}
N 220 300 300 300 {}
N 300 300 300 420 {}
N 300 480 300 700 {}
N 300 300 420 300 {}
N 420 200 420 300 {}
N 420 300 420 400 {}
N 420 200 440 200 {}
N 420 400 440 400 {}
N 420 400 420 580 {}
N 480 0 480 170 {}
N 480 200 500 200 {}
N 500 200 500 0 {}
N 480 230 480 300 {}
N 480 300 480 370 {}
N 480 430 480 700 {}
N 480 400 500 400 {}
N 500 400 500 700 {}
N 480 300 560 300 {}
N 560 300 640 300 {}
N 560 300 560 420 {}
N 560 480 560 700 {}
N 720 0 720 120 {}
N 820 0 820 120 {}
N 720 150 740 150 {}
N 740 150 740 0 {}
N 820 150 840 150 {}
N 840 150 840 0 {}
N 720 180 820 180 {}
N 720 180 720 320 {}
N 720 380 720 400 {}
N 720 400 720 420 {}
N 720 480 720 700 {}
N 720 350 740 350 {}
N 720 450 740 450 {}
N 740 350 740 450 {}
N 740 450 740 700 {}
N 660 150 680 150 {}
N 660 150 660 350 {}
N 660 350 680 350 {}
N 660 350 660 620 {}
N 780 150 760 150 {}
N 760 150 760 250 {}
N 760 250 640 250 {}
N 640 250 640 300 {}
N 640 300 640 450 {}
N 640 450 680 450 {}
N 820 180 860 180 {}
N 860 180 860 60 {}
N 860 60 1460 60 {}
N 1460 60 1460 150 {}
N 1120 0 1120 120 {}
N 1220 0 1220 120 {}
N 1120 150 1140 150 {}
N 1140 150 1140 0 {}
N 1220 150 1240 150 {}
N 1240 150 1240 0 {}
N 1120 180 1220 180 {}
N 1120 180 1120 320 {}
N 1120 380 1120 400 {}
N 1120 400 1120 420 {}
N 1120 480 1120 700 {}
N 1120 350 1140 350 {}
N 1120 450 1140 450 {}
N 1140 350 1140 450 {}
N 1140 450 1140 700 {}
N 1060 150 1080 150 {}
N 1060 150 1060 350 {}
N 1060 350 1080 350 {}
N 1060 350 1060 620 {}
N 1180 150 1160 150 {}
N 1160 90 1160 150 {}
N 1160 150 1160 250 {}
N 1160 250 1040 250 {}
N 1040 250 1040 450 {}
N 1040 450 1080 450 {}
N 1220 180 1260 180 {}
N 1260 180 1260 250 {}
N 1260 250 1440 250 {}
N 1260 250 1260 660 {}
N 1520 0 1520 120 {}
N 1620 0 1620 120 {}
N 1520 150 1540 150 {}
N 1540 150 1540 0 {}
N 1620 150 1640 150 {}
N 1640 150 1640 0 {}
N 1520 180 1620 180 {}
N 1520 180 1520 320 {}
N 1520 380 1520 400 {}
N 1520 400 1520 420 {}
N 1520 480 1520 700 {}
N 1520 350 1540 350 {}
N 1520 450 1540 450 {}
N 1540 350 1540 450 {}
N 1540 450 1540 700 {}
N 1460 150 1480 150 {}
N 1460 150 1460 350 {}
N 1460 350 1480 350 {}
N 1580 150 1560 150 {}
N 1560 150 1560 250 {}
N 1560 250 1440 250 {}
N 1440 250 1440 450 {}
N 1440 450 1480 450 {}
N 1620 180 1660 180 {}
N 1660 180 1660 90 {}
N 1660 90 1160 90 {}
N 1660 180 1760 180 {}
N 1760 180 1760 320 {}
N 1760 180 1860 180 {}
N 1860 180 1860 320 {}
N 1760 380 1760 700 {}
N 1760 350 1780 350 {}
N 1780 350 1780 700 {}
N 1860 380 1860 700 {}
N 1860 350 1880 350 {}
N 1880 350 1880 700 {}
N 1700 350 1720 350 {}
N 1800 350 1820 350 {}
N 2120 0 2120 120 {}
N 2120 180 2120 200 {}
N 2120 200 2120 220 {}
N 2120 200 2200 200 {}
N 2120 280 2120 320 {}
N 2120 320 2120 370 {}
N 2120 320 2160 320 {}
N 2160 320 2160 230 {}
N 2160 320 2240 320 {}
N 2240 320 2240 420 {}
N 2240 420 2260 420 {}
N 2240 320 2420 320 {}
N 2120 430 2120 450 {}
N 2120 450 2120 470 {}
N 2120 450 2300 450 {}
N 2120 530 2120 700 {}
N 2120 150 2140 150 {}
N 2140 150 2140 0 {}
N 2120 250 2140 250 {}
N 2140 250 2140 150 {}
N 2120 400 2140 400 {}
N 2120 500 2140 500 {}
N 2140 400 2140 500 {}
N 2140 500 2140 700 {}
N 2060 150 2080 150 {}
N 2060 150 2060 250 {}
N 2060 250 2080 250 {}
N 2060 250 2060 400 {}
N 2060 400 2080 400 {}
N 2060 400 2060 500 {}
N 2060 500 2080 500 {}
N 2060 500 2060 580 {}
N 2200 230 2220 230 {}
N 2220 230 2220 0 {}
N 2200 260 2200 700 {}
N 2300 390 2300 0 {}
N 2300 420 2320 420 {}
N 2320 420 2320 700 {}
N 2420 200 2440 200 {}
N 2420 200 2420 320 {}
N 2420 320 2420 400 {}
N 2420 400 2440 400 {}
N 2480 0 2480 170 {}
N 2480 200 2500 200 {}
N 2500 200 2500 0 {}
N 2480 230 2480 320 {}
N 2480 320 2480 370 {}
N 2480 430 2480 700 {}
N 2480 400 2500 400 {}
N 2500 400 2500 700 {}
N 2480 320 2560 320 {}
N 2560 200 2580 200 {}
N 2560 200 2560 320 {}
N 2560 320 2560 400 {}
N 2560 400 2580 400 {}
N 2620 0 2620 170 {}
N 2620 200 2640 200 {}
N 2640 200 2640 0 {}
N 2620 230 2620 320 {}
N 2620 320 2620 370 {}
N 2620 430 2620 700 {}
N 2620 400 2640 400 {}
N 2640 400 2640 700 {}
N 2620 320 2700 320 {}
N 2700 200 2720 200 {}
N 2700 200 2700 320 {}
N 2700 320 2700 400 {}
N 2700 400 2720 400 {}
N 2760 0 2760 70 {}
N 2760 130 2760 170 {}
N 2760 100 2780 100 {}
N 2700 100 2720 100 {}
N 2760 200 2780 200 {}
N 2780 200 2780 0 {}
N 2760 230 2760 320 {}
N 2760 320 2760 370 {}
N 2760 430 2760 700 {}
N 2760 400 2780 400 {}
N 2780 400 2780 700 {}
N 2760 320 2860 320 {}
N 2860 320 2960 320 {}
N 2960 320 3040 320 {}
N 3040 320 3140 320 {}
N 3140 320 3140 420 {}
N 3140 480 3140 700 {}
N 3140 450 3160 450 {}
N 3160 450 3160 700 {}
N 3080 450 3100 450 {}
N 2860 320 2860 420 {}
N 2960 320 2960 420 {}
N 2860 480 2860 700 {}
N 2860 450 2880 450 {}
N 2880 450 2880 700 {}
N 2960 480 2960 700 {}
N 2960 450 2980 450 {}
N 2980 450 2980 700 {}
N 2800 450 2820 450 {}
N 2900 450 2920 450 {}
N 120 1100 120 1170 {}
N 120 1200 140 1200 {}
N 140 1200 140 1100 {}
N 120 1230 120 1300 {}
N 120 1300 120 1370 {}
N 120 1300 240 1300 {}
N 40 1200 80 1200 {}
N 120 1430 120 1600 {}
N 120 1400 140 1400 {}
N 140 1400 140 1600 {}
N -100 1400 0 1400 {}
N 0 1400 80 1400 {}
N 0 1400 0 1430 {}
N 0 1490 0 1600 {}
N 920 1100 920 1170 {}
N 920 1230 920 1280 {}
N 920 1200 940 1200 {}
N 940 1200 940 1280 {}
N 920 1280 940 1280 {}
N 940 1280 1020 1280 {}
N 1020 1280 1020 1370 {}
N 1020 1430 1020 1600 {}
N 1020 1280 1120 1280 {}
N 1120 1280 1140 1280 {}
N 1140 1280 1140 1300 {}
N 1140 1330 1120 1330 {}
N 1120 1330 1120 1280 {}
N 1180 1330 1200 1330 {}
N 1200 1330 1200 1100 {}
N 1200 1330 1200 1500 {}
N 1200 1500 1180 1500 {}
N 1140 1360 1140 1450 {}
N 1140 1450 1140 1470 {}
N 1140 1530 1140 1600 {}
N 1140 1500 1120 1500 {}
N 1120 1500 1120 1600 {}
N 1140 1450 860 1450 {}
N 860 1450 860 1200 {}
N 860 1200 880 1200 {}
N 1140 1450 1480 1450 {}
N 1480 1450 1480 1500 {}
N 1480 1500 1500 1500 {}
N 1540 1470 1540 1400 {}
N 1540 1530 1540 1600 {}
N 1540 1500 1560 1500 {}
N 1560 1500 1560 1600 {}
N 1860 1470 1860 1400 {}
N 1860 1530 1860 1600 {}
N 1860 1500 1880 1500 {}
N 1880 1500 1880 1600 {}
N 1800 1500 1820 1500 {}
C {devices/iopin.sym} -100 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -100 700 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -100 620 0 0 {name=p3 lab=ok}
C {devices/ipin.sym} -100 1400 0 0 {name=p4 lab=nbias}
C {devices/ipin.sym} -100 200 0 0 {name=p5 lab=pbias}
C {devices/opin.sym} 3040 320 0 0 {name=p6 lab=rst_n}
C {devices/lab_pin.sym} -100 1100 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -100 1600 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 120 150 0 0 {name=l3 sig_type=std_logic lab=source}
C {devices/lab_wire.sym} 220 300 0 0 {name=l4 sig_type=std_logic lab=ramp}
C {devices/lab_wire.sym} 560 300 0 0 {name=l5 sig_type=std_logic lab=empty}
C {devices/lab_wire.sym} 860 180 0 0 {name=l6 sig_type=std_logic lab=clear_n}
C {devices/lab_wire.sym} 720 400 0 0 {name=l7 sig_type=std_logic lab=clear_mid}
C {devices/lab_wire.sym} 1260 250 0 0 {name=l8 sig_type=std_logic lab=discharge}
C {devices/lab_wire.sym} 1120 400 0 0 {name=l9 sig_type=std_logic lab=set_mid}
C {devices/lab_wire.sym} 1660 180 0 0 {name=l10 sig_type=std_logic lab=hold}
C {devices/lab_wire.sym} 1520 400 0 0 {name=l11 sig_type=std_logic lab=hold_mid}
C {devices/lab_pin.sym} 1700 350 0 0 {name=l12 sig_type=std_logic lab=kill}
C {devices/lab_pin.sym} 1800 350 0 0 {name=l13 sig_type=std_logic lab=lost}
C {devices/lab_wire.sym} 2120 200 0 0 {name=l14 sig_type=std_logic lab=top}
C {devices/lab_wire.sym} 2240 320 0 0 {name=l15 sig_type=std_logic lab=trigger}
C {devices/lab_wire.sym} 2120 450 0 0 {name=l16 sig_type=std_logic lab=bottom}
C {devices/lab_wire.sym} 2480 320 0 0 {name=l17 sig_type=std_logic lab=released_n}
C {devices/lab_wire.sym} 2620 320 0 0 {name=l18 sig_type=std_logic lab=released}
C {devices/lab_pin.sym} 2800 450 0 0 {name=l19 sig_type=std_logic lab=kill}
C {devices/lab_pin.sym} 2900 450 0 0 {name=l20 sig_type=std_logic lab=lost}
C {devices/lab_pin.sym} 240 1300 0 1 {name=l21 sig_type=std_logic lab=lost}
C {devices/lab_pin.sym} 40 1200 0 0 {name=l22 sig_type=std_logic lab=pbias}
C {devices/lab_wire.sym} 1020 1280 0 0 {name=l23 sig_type=std_logic lab=keep}
C {devices/lab_pin.sym} 860 1450 0 0 {name=l24 sig_type=std_logic lab=kill}
C {devices/lab_pin.sym} 1540 1400 0 1 {name=l25 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 1860 1400 0 1 {name=l40 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 1800 1500 0 0 {name=l41 sig_type=std_logic lab=lost}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MPS
L=0.15
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 200 0 0 {name=MPC
L=2
W=5
nf=1
mult=2
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 500 0 0 {name=MND
L=0.5
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 450 0 0 {name=CD model=cap_mim_m3_1 W=52 L=52 MF=1 spiceprefix=X}
C {devices/capa.sym} 300 450 0 0 {name=C1 m=1 value=10f}
C {devices/capa.sym} -40 260 0 0 {name=C2 m=1 value=8f}
C {devices/capa.sym} 0 650 0 0 {name=C3 m=1 value=6f}
C {sky130_fd_pr/pfet_01v8.sym} 460 200 0 0 {name=MPE
L=10
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 400 0 0 {name=MNE
L=0.15
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 450 0 0 {name=CE model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 150 0 0 {name=MRPA
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 150 0 0 {name=MRPB
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 350 0 0 {name=MRNA
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 450 0 0 {name=MRNB
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 150 0 0 {name=MQPA
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 150 0 0 {name=MQPB
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 350 0 0 {name=MQNA
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 450 0 0 {name=MQNB
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 150 0 0 {name=MHPA
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 150 0 0 {name=MHPB
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 350 0 0 {name=MHNA
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 450 0 0 {name=MHNB
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1740 350 0 0 {name=MNH
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1840 350 0 0 {name=MNLH
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 150 0 0 {name=MT1
L=1
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 250 0 0 {name=MT2
L=1
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=MT3
L=1
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 500 0 0 {name=MT4
L=1
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2180 230 0 0 {name=MT6
L=1
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2280 420 0 0 {name=MT5
L=1
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2460 200 0 0 {name=MO1P
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452
nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2460 400 0 0 {name=MO1N
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 200 0 0 {name=MO2P
L=1
W=0.84
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452
nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2600 400 0 0 {name=MO2N
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2740 200 0 0 {name=MO3P
L=0.15
W=4
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2740 400 0 0 {name=MO3N
L=0.15
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2840 450 0 0 {name=MNY
L=0.15
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2940 450 0 0 {name=MNLR
L=0.15
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1200 0 0 {name=MPL
L=20
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 1400 0 0 {name=MNL
L=1
W=10
nf=1
mult=2
ad=2.9
as=2.9
pd=20.58
ps=20.58
nrd=0.029
nrs=0.029
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/capa.sym} 0 1460 0 0 {name=C4 m=1 value=8f}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=MPK
L=20
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 1400 0 0 {name=CK model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 1330 0 1 {name=MPD
L=0.5
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1500 0 1 {name=MNK
L=10
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1840 1500 0 0 {name=MNLX
L=0.5
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1500 0 0 {name=MNX
L=0.5
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}

C {sky130_fd_pr/pfet_01v8.sym} 2740 100 0 0 {name=MWP W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3120 450 0 0 {name=MWN W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2700 100 0 0 {name=l100 sig_type=std_logic lab=discharge}
C {devices/lab_pin.sym} 3080 450 0 0 {name=l101 sig_type=std_logic lab=discharge}
C {devices/lab_wire.sym} 2760 150 0 0 {name=l102 sig_type=std_logic lab=output_mid}
C {devices/lab_pin.sym} 600 620 0 0 {name=l103 sig_type=std_logic lab=vdd_ok}
N 3000 0 3860 0 {}
N 3000 700 3860 700 {}
N 3260 0 3260 120 {}
N 3260 150 3280 150 {}
N 3280 150 3280 0 {}
N 3260 180 3260 370 {}
N 3220 150 3220 400 {}
N 3160 280 3220 280 {}
N 3260 430 3260 700 {}
N 3260 400 3280 400 {}
N 3280 400 3280 700 {}
N 3260 280 3370 280 {}
N 3370 150 3370 500 {}
N 3370 150 3400 150 {}
N 3370 500 3400 500 {}
N 3440 0 3440 120 {}
N 3440 150 3460 150 {}
N 3440 250 3460 250 {}
N 3440 350 3460 350 {}
N 3460 350 3460 0 {}
N 3440 180 3440 220 {}
N 3440 280 3440 320 {}
N 3440 380 3440 420 {}
N 3440 420 3440 470 {}
N 3440 420 3540 420 {}
N 3540 420 3640 420 {}
N 3640 420 3780 420 {}
N 3780 420 3840 420 {}
N 3780 420 3780 470 {}
N 3780 530 3780 700 {}
N 3780 500 3800 500 {}
N 3800 500 3800 700 {}
N 3720 500 3740 500 {}
N 3540 420 3540 470 {}
N 3640 420 3640 470 {}
N 3440 530 3440 700 {}
N 3540 530 3540 700 {}
N 3640 530 3640 700 {}
N 3440 500 3460 500 {}
N 3460 500 3460 700 {}
N 3540 500 3560 500 {}
N 3560 500 3560 700 {}
N 3640 500 3660 500 {}
N 3660 500 3660 700 {}
N 3390 250 3400 250 {}
N 3390 350 3400 350 {}
N 3480 500 3500 500 {}
N 3580 500 3600 500 {}
C {sky130_fd_pr/pfet_01v8.sym} 3240 150 0 0 {name=MGIP W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3240 400 0 0 {name=MGIN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3420 150 0 0 {name=MGPA W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3420 250 0 0 {name=MGPB W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3420 350 0 0 {name=MGPC W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3420 500 0 0 {name=MGNA W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3520 500 0 0 {name=MGNB W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3620 500 0 0 {name=MGNC W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3760 500 0 0 {name=MGNK W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 500 0 0 {name=l118 sig_type=std_logic lab=kill}
C {devices/lab_pin.sym} 3160 280 0 0 {name=l104 sig_type=std_logic lab=ok}
C {devices/lab_wire.sym} 3330 280 0 0 {name=l105 sig_type=std_logic lab=ok_b}
C {devices/lab_wire.sym} 3440 200 0 0 {name=l106 sig_type=std_logic lab=gate_mid}
C {devices/lab_wire.sym} 3440 300 0 0 {name=l107 sig_type=std_logic lab=gate_low}
C {devices/lab_pin.sym} 3390 250 0 0 {name=l108 sig_type=std_logic lab=lost}
C {devices/lab_pin.sym} 3390 350 0 0 {name=l109 sig_type=std_logic lab=armed_n}
C {devices/lab_pin.sym} 3480 500 0 0 {name=l110 sig_type=std_logic lab=lost}
C {devices/lab_pin.sym} 3580 500 0 0 {name=l111 sig_type=std_logic lab=armed_n}
C {devices/opin.sym} 3840 420 0 0 {name=p7 lab=vdd_ok}
N 2220 1100 2220 1170 {}
N 2220 1200 2240 1200 {}
N 2240 1200 2240 1100 {}
N 2160 1200 2180 1200 {}
N 2220 1230 2220 1300 {}
N 2220 1300 2220 1370 {}
N 2220 1430 2220 1600 {}
N 2220 1400 2240 1400 {}
N 2240 1400 2240 1600 {}
N 2120 1400 2180 1400 {}
N 2220 1300 2360 1300 {}
N 2360 1300 2360 1400 {}
N 2360 1400 2380 1400 {}
N 2420 1100 2420 1170 {}
N 2420 1200 2440 1200 {}
N 2440 1200 2440 1100 {}
N 2360 1200 2380 1200 {}
N 2420 1230 2420 1300 {}
N 2420 1300 2420 1370 {}
N 2420 1430 2420 1600 {}
N 2420 1400 2440 1400 {}
N 2440 1400 2440 1600 {}
N 2420 1300 2520 1300 {}
N 2520 1300 2520 1370 {}
N 2520 1430 2520 1600 {}
N 2520 1300 2620 1300 {}
N 2620 1300 2620 1370 {}
N 2620 1430 2620 1600 {}
N 2620 1400 2640 1400 {}
N 2640 1400 2640 1600 {}
N 2560 1400 2580 1400 {}
N 2620 1300 2720 1300 {}
N 2720 1300 2780 1300 {}
N 2720 1300 2720 1370 {}
N 2720 1430 2720 1600 {}
N 2720 1400 2740 1400 {}
N 2740 1400 2740 1600 {}
N 2660 1400 2680 1400 {}
N 2780 1200 2780 1400 {}
N 2820 1100 2820 1170 {}
N 2820 1200 2840 1200 {}
N 2840 1200 2840 1100 {}
N 2820 1230 2820 1300 {}
N 2820 1300 2820 1370 {}
N 2820 1430 2820 1600 {}
N 2820 1400 2840 1400 {}
N 2840 1400 2840 1600 {}
N 2820 1300 2900 1300 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1200 0 0 {name=MVPA W=5 L=2 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1400 0 0 {name=MVNA W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1200 0 0 {name=MVPB W=5 L=2 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1400 0 0 {name=MVNB W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 1400 0 0 {name=MVC model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1400 0 0 {name=MVNL W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1400 0 0 {name=MVNK W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 1400 0 0 {name=l119 sig_type=std_logic lab=kill}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1200 0 0 {name=MVIP W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1400 0 0 {name=MVIN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/ipin.sym} 2120 1400 0 0 {name=p8 lab=vref}
C {devices/lab_pin.sym} 2160 1200 0 0 {name=l112 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 2360 1200 0 0 {name=l113 sig_type=std_logic lab=pbias}
C {devices/lab_wire.sym} 2290 1300 0 0 {name=l114 sig_type=std_logic lab=absent}
C {devices/lab_wire.sym} 2700 1300 0 0 {name=l115 sig_type=std_logic lab=armed}
C {devices/lab_pin.sym} 2560 1400 0 0 {name=l116 sig_type=std_logic lab=lost}
C {devices/lab_pin.sym} 2900 1300 0 1 {name=l117 sig_type=std_logic lab=armed_n}
N 2340 1760 2420 1760 {}
N 2420 1760 2440 1760 {}
N 2440 1760 2580 1760 {}
N 2580 1760 2600 1760 {}
N 2340 2100 2420 2100 {}
N 2420 2100 2440 2100 {}
N 2440 2100 2580 2100 {}
N 2580 2100 2600 2100 {}
N 2420 1760 2420 1830 {}
N 2420 1860 2440 1860 {}
N 2440 1860 2440 1760 {}
N 2360 1860 2380 1860 {}
N 2420 1890 2420 1930 {}
N 2420 1930 2420 1970 {}
N 2420 2000 2440 2000 {}
N 2440 2000 2440 2100 {}
N 2420 2030 2420 2100 {}
N 2360 2000 2380 2000 {}
N 2420 1930 2500 1930 {}
N 2500 1860 2500 1930 {}
N 2500 1930 2500 2000 {}
N 2500 1860 2540 1860 {}
N 2500 2000 2540 2000 {}
N 2580 1760 2580 1830 {}
N 2580 1860 2600 1860 {}
N 2600 1860 2600 1760 {}
N 2580 1890 2580 1930 {}
N 2580 1930 2580 1970 {}
N 2580 1930 2660 1930 {}
N 2600 1760 2720 1760 {}
N 2720 1760 2740 1760 {}
N 2720 1760 2720 1790 {}
N 2720 1820 2740 1820 {}
N 2740 1820 2740 1760 {}
N 2720 1850 2720 1870 {}
N 2660 1930 2720 1930 {}
N 2660 1820 2680 1820 {}
N 2660 1900 2680 1900 {}
N 2720 1900 2740 1900 {}
N 2580 2000 2600 2000 {}
N 2580 2030 2720 2030 {}
N 2720 2030 2880 2030 {}
N 2720 2090 2720 2100 {}
N 2880 2090 2880 2100 {}
N 2600 2100 2720 2100 {}
N 2720 2100 2740 2100 {}
N 2740 2100 2880 2100 {}
N 2880 2100 2900 2100 {}
N 2720 2060 2740 2060 {}
N 2740 2060 2740 2100 {}
N 2880 2060 2900 2060 {}
N 2900 2060 2900 2100 {}
N 2660 2060 2680 2060 {}
N 2800 2060 2840 2060 {}
N 580 1100 580 1170 {}
N 580 1200 600 1200 {}
N 600 1200 600 1100 {}
N 580 1230 580 1300 {}
N 500 1200 540 1200 {}
N 580 1300 580 1370 {}
N 580 1430 580 1600 {}
N 580 1400 600 1400 {}
N 600 1400 600 1600 {}
N 500 1400 540 1400 {}
N 580 1300 700 1300 {}
N 700 1300 700 1200 {}
N 700 1200 740 1200 {}
N 780 1100 780 1170 {}
N 780 1200 800 1200 {}
N 800 1200 800 1100 {}
N 780 1230 780 1300 {}
N 780 1300 800 1300 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 270 0 0 {name=MCD
L=2
W=5
nf=1
mult=2
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1860 0 0 {name=MKP
L=2
W=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2000 0 0 {name=MKN
L=1
W=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2560 1860 0 0 {name=MKIP
L=1
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2560 2000 0 0 {name=MKIN
L=1
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_wire.sym} 120 240 0 0 {name=l200 sig_type=std_logic lab=charge_mid}
C {devices/lab_pin.sym} 2340 1760 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2340 2100 0 0 {name=l202 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2360 1860 0 0 {name=l203 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 2360 2000 0 0 {name=l204 sig_type=std_logic lab=nbias}
C {devices/lab_wire.sym} 2480 1930 0 0 {name=l205 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 2660 1930 0 1 {name=l206 sig_type=std_logic lab=sense_b}
C {devices/lab_pin.sym} 2060 580 0 0 {name=l207 sig_type=std_logic lab=sense_b}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1820 0 0 {name=MKRP
L=1
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1900 0 0 {name=MKDP
L=1
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2700 2060 0 0 {name=MKRN
L=1
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2860 2060 0 0 {name=MKDN
L=1
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2660 1820 0 0 {name=l208 sig_type=std_logic lab=released}
C {devices/lab_pin.sym} 2660 1900 0 0 {name=l209 sig_type=std_logic lab=discharge}
C {devices/lab_pin.sym} 2740 1900 0 1 {name=l210 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2600 2000 0 1 {name=l211 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 2800 2030 0 0 {name=l212 sig_type=std_logic lab=keep_mid}
C {devices/lab_pin.sym} 2660 2060 0 0 {name=l213 sig_type=std_logic lab=released}
C {devices/lab_pin.sym} 2800 2060 0 0 {name=l214 sig_type=std_logic lab=discharge}
C {devices/lab_wire.sym} 2720 1860 0 0 {name=l215 sig_type=std_logic lab=keep_high}
C {sky130_fd_pr/pfet_01v8.sym} 560 1200 0 0 {name=MPU
L=2
W=5
nf=1
mult=1
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 1400 0 0 {name=MNU
L=1
W=10
nf=1
mult=1
ad=2.9
as=2.9
pd=20.58
ps=20.58
nrd=0.029
nrs=0.029
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 1200 0 0 {name=MPB
L=1
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l216 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 1400 0 0 {name=l217 sig_type=std_logic lab=nbias}
C {devices/lab_wire.sym} 660 1300 0 0 {name=l218 sig_type=std_logic lab=headroom}
C {devices/lab_pin.sym} 800 1300 0 1 {name=l219 sig_type=std_logic lab=lost}

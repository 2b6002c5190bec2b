v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror 8/14: 112 um2 a side, because the
lvt pfet matches about half as well as the
pair for its area; more area would slow
the diode node, already about 0.75 pF} 80 -940 0 0 0.2 0.2 {}
T {self-cascode 4/1: seven times the mirror's
w/l, so with its gate on the diode node it
holds the mirror at 0.11 v of vsd at ss,
-40 c and 0.17 v at ff, 85 c, with no bias
branch of its own} 80 -780 0 0 0.2 0.2 {}
T {tap half, 6/4 twice for the 2 x 2 centroid:
48 um2 a side for offset, w/l 3 a side for
weak inversion; the tap drives the diode
side, so a starved stage reads supply low} 80 -640 0 0 0.2 0.2 {}
T {vref half, sized as the tap half} 740 -405 0 0 0.2 0.2 {}
T {tail 10/1, one bias unit,
as the bias block's diode} 720 -270 0 0 0.2 0.2 {}
T {second stage 1/5: on the sink's fifth of
a unit it runs near the mirror's current
density, and trips with the first stage 30
to 43 mv above the diode node over corners,
0.25 to 0.33 mv at the input} 1250 -970 0 0 0.2 0.2 {}
T {sink 2/1, a fifth of a bias unit: the
second stage's swing kicks nbias through
the drain overlap, and a whole unit moved
the tail current enough for ok to chatter
within 1 mV of the trip} 1320 -270 0 0 0.2 0.2 {}
T {inverter, regular devices at minimum
length, drives about 70 fF rail to rail} 1740 -760 0 0 0.2 0.2 {}
N 100 -1000 420 -1000 {lab=vdd}
N 420 -1000 820 -1000 {lab=vdd}
N 820 -1000 1220 -1000 {lab=vdd}
N 1220 -1000 1720 -1000 {lab=vdd}
N 420 -1000 420 -910 {lab=vdd}
N 820 -1000 820 -910 {lab=vdd}
N 1220 -1000 1220 -830 {lab=vdd}
N 1720 -1000 1720 -650 {lab=vdd}
N 420 -850 420 -750 {lab=diode_mid}
N 820 -850 820 -750 {lab=out_mid}
N 460 -880 620 -880 {lab=diode}
N 620 -880 780 -880 {lab=diode}
N 620 -880 620 -720 {lab=diode}
N 460 -720 620 -720 {lab=diode}
N 620 -720 780 -720 {lab=diode}
N 460 -720 460 -660 {lab=diode}
N 460 -660 420 -660 {lab=diode}
N 420 -690 420 -660 {lab=diode}
N 420 -660 420 -580 {lab=diode}
N 320 -580 420 -580 {lab=diode}
N 420 -580 520 -580 {lab=diode}
N 320 -580 320 -510 {lab=diode}
N 520 -580 520 -510 {lab=diode}
N 820 -690 820 -580 {lab=first_stage}
N 720 -580 820 -580 {lab=first_stage}
N 820 -580 920 -580 {lab=first_stage}
N 720 -580 720 -510 {lab=first_stage}
N 920 -580 920 -510 {lab=first_stage}
N 920 -580 1120 -580 {lab=first_stage}
N 1120 -580 1120 -800 {lab=first_stage}
N 1120 -800 1180 -800 {lab=first_stage}
N 320 -450 320 -420 {lab=tail}
N 520 -450 520 -420 {lab=tail}
N 720 -450 720 -420 {lab=tail}
N 920 -450 920 -420 {lab=tail}
N 320 -420 520 -420 {lab=tail}
N 520 -420 620 -420 {lab=tail}
N 620 -420 720 -420 {lab=tail}
N 720 -420 920 -420 {lab=tail}
N 620 -420 620 -250 {lab=tail}
N 100 -480 240 -480 {lab=tap}
N 240 -480 280 -480 {lab=tap}
N 240 -480 240 -360 {lab=tap}
N 240 -360 560 -360 {lab=tap}
N 560 -360 560 -480 {lab=tap}
N 100 -300 680 -300 {lab=vref}
N 680 -300 680 -480 {lab=vref}
N 680 -300 980 -300 {lab=vref}
N 980 -300 980 -480 {lab=vref}
N 980 -480 960 -480 {lab=vref}
N 100 -220 500 -220 {lab=nbias}
N 500 -220 580 -220 {lab=nbias}
N 500 -220 500 -120 {lab=nbias}
N 500 -120 1140 -120 {lab=nbias}
N 1140 -120 1140 -220 {lab=nbias}
N 1140 -220 1180 -220 {lab=nbias}
N 1220 -770 1220 -500 {lab=second_stage}
N 1220 -500 1220 -250 {lab=second_stage}
N 1220 -500 1640 -500 {lab=second_stage}
N 1680 -620 1640 -620 {lab=second_stage}
N 1640 -620 1640 -500 {lab=second_stage}
N 1640 -500 1640 -380 {lab=second_stage}
N 1640 -380 1680 -380 {lab=second_stage}
N 1720 -590 1720 -500 {lab=ok}
N 1720 -500 1720 -410 {lab=ok}
N 1720 -500 1880 -500 {lab=ok}
N 100 0 620 0 {lab=vss}
N 620 0 1220 0 {lab=vss}
N 1220 0 1720 0 {lab=vss}
N 620 -190 620 0 {lab=vss}
N 1220 -190 1220 0 {lab=vss}
N 1720 -350 1720 0 {lab=vss}
C {devices/iopin.sym} 100 -1000 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 100 0 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 100 -480 0 0 {name=p3 lab=tap}
C {devices/ipin.sym} 100 -300 0 0 {name=p4 lab=vref}
C {devices/ipin.sym} 100 -220 0 0 {name=p5 lab=nbias}
C {devices/opin.sym} 1880 -500 0 0 {name=p6 lab=ok}
C {devices/lab_wire.sym} 420 -800 0 0 {name=l1 sig_type=std_logic lab=diode_mid}
C {devices/lab_wire.sym} 820 -800 0 0 {name=l2 sig_type=std_logic lab=out_mid}
C {devices/lab_wire.sym} 540 -880 0 0 {name=l3 sig_type=std_logic lab=diode}
C {devices/lab_wire.sym} 1020 -580 0 0 {name=l4 sig_type=std_logic lab=first_stage}
C {devices/lab_wire.sym} 420 -420 0 0 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_wire.sym} 1440 -500 0 0 {name=l6 sig_type=std_logic lab=second_stage}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 440 -880 0 1 {name=M6
L=14
W=8
body=vdd
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0363 nrs=0.0363
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 800 -880 0 0 {name=M8
L=14
W=8
body=vdd
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0363 nrs=0.0363
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 440 -720 0 1 {name=M7
L=1
W=4
body=vdd
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 800 -720 0 0 {name=M9
L=1
W=4
body=vdd
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 300 -480 0 0 {name=M1
L=4
W=6
body=vss
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd=0.0483 nrs=0.0483
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 540 -480 0 1 {name=M2
L=4
W=6
body=vss
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd=0.0483 nrs=0.0483
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 700 -480 0 0 {name=M3
L=4
W=6
body=vss
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd=0.0483 nrs=0.0483
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 940 -480 0 1 {name=M4
L=4
W=6
body=vss
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd=0.0483 nrs=0.0483
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 600 -220 0 0 {name=M5
L=1
W=10
body=vss
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1200 -800 0 0 {name=M10
L=5
W=1
body=vdd
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 -220 0 0 {name=M11
L=1
W=2
body=vss
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8.sym} 1700 -620 0 0 {name=M13
L=0.15
W=1
body=vdd
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 1700 -380 0 0 {name=M12
L=0.15
W=0.42
body=vss
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}

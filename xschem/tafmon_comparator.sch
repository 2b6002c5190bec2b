v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror, 8/14: 112 um2 a side, since the
lvt pfet matches half as well as the pair
for its area; a larger mirror slows the
diode node, already about 0.75 pF} 330 -760 0 0 0.2 0.2 {}
T {self-cascode, 4/1: 7 times the mirror's
w/l, so with its gate on the diode node it
holds the mirror at 0.12 to 0.17 v of vsd
over corners; this is the cascode bias,
with no current branch of its own} 330 -610 0 0 0.2 0.2 {}
T {tap half of the pair, 6/4, two halves
for the 2 x 2 centroid: 48 um2 a side for
offset, w/l 3 a side for weak inversion} 330 -450 0 0 0.2 0.2 {}
T {tap on the diode side, so a starved
stage reads supply low} 330 -300 0 0 0.2 0.2 {}
T {vref half of the pair, as the tap half} 730 -450 0 0 0.2 0.2 {}
T {tail, one bias unit, 10/1 as the
bias block's diode} 530 -130 0 0 0.2 0.2 {}
T {second stage, 1/5: at the sink's
90 na it runs near the mirror's current
density, so it trips close to the first
stage's balance point} 1130 -760 0 0 0.2 0.2 {}
T {sink, a fifth of a bias unit: the
second stage's swing kicks nbias through
its drain overlap, and a whole unit moved
the tail current enough for ok to chatter
within 1 mv of the trip} 1130 -430 0 0 0.2 0.2 {}
T {inverter, regular pfet, minimum
length; ok swings rail to rail} 1530 -760 0 0 0.2 0.2 {}
T {inverter, drives about 70 fF} 1530 -430 0 0 0.2 0.2 {}
T {wire estimates at 0.2 fF/um:
diode 40 um, first stage 30 um,
tail 20 um, second stage 10 um} 1830 -760 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -960 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -920 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -880 0 0 {name=p3 lab=tap}
C {devices/ipin.sym} 40 -840 0 0 {name=p4 lab=vref}
C {devices/ipin.sym} 40 -800 0 0 {name=p5 lab=nbias}
C {devices/opin.sym} 40 -760 0 0 {name=p6 lab=ok}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -700 0 0 {name=M6
L=14
W=8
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
C {devices/lab_pin.sym} 220 -730 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -700 0 0 {name=l2 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 220 -670 0 1 {name=l3 sig_type=std_logic lab=diode_mid}
C {devices/lab_pin.sym} 220 -700 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -560 0 0 {name=M7
L=1
W=4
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
C {devices/lab_pin.sym} 220 -590 0 1 {name=l5 sig_type=std_logic lab=diode_mid}
C {devices/lab_pin.sym} 180 -560 0 0 {name=l6 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 220 -530 0 1 {name=l7 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 220 -560 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -400 0 0 {name=M1
L=4
W=6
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
C {devices/lab_pin.sym} 220 -430 0 1 {name=l9 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l10 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -260 0 0 {name=M2
L=4
W=6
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
C {devices/lab_pin.sym} 220 -290 0 1 {name=l13 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 180 -260 0 0 {name=l14 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 -260 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -700 0 0 {name=M8
L=14
W=8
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
C {devices/lab_pin.sym} 620 -730 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l18 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 620 -670 0 1 {name=l19 sig_type=std_logic lab=out_mid}
C {devices/lab_pin.sym} 620 -700 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -560 0 0 {name=M9
L=1
W=4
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
C {devices/lab_pin.sym} 620 -590 0 1 {name=l21 sig_type=std_logic lab=out_mid}
C {devices/lab_pin.sym} 580 -560 0 0 {name=l22 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l23 sig_type=std_logic lab=first_stage}
C {devices/lab_pin.sym} 620 -560 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -400 0 0 {name=M3
L=4
W=6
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
C {devices/lab_pin.sym} 620 -430 0 1 {name=l25 sig_type=std_logic lab=first_stage}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l26 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l27 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -260 0 0 {name=M4
L=4
W=6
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
C {devices/lab_pin.sym} 620 -290 0 1 {name=l29 sig_type=std_logic lab=first_stage}
C {devices/lab_pin.sym} 580 -260 0 0 {name=l30 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l31 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 -260 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=M5
L=1
W=10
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
C {devices/lab_pin.sym} 420 -130 0 1 {name=l33 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l34 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -700 0 0 {name=M10
L=5
W=1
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
C {devices/lab_pin.sym} 1020 -730 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -700 0 0 {name=l38 sig_type=std_logic lab=first_stage}
C {devices/lab_pin.sym} 1020 -670 0 1 {name=l39 sig_type=std_logic lab=second_stage}
C {devices/lab_pin.sym} 1020 -700 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 0 {name=M11
L=1
W=2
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
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l41 sig_type=std_logic lab=second_stage}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l42 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -700 0 0 {name=M13
L=0.15
W=1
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
C {devices/lab_pin.sym} 1420 -730 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -700 0 0 {name=l46 sig_type=std_logic lab=second_stage}
C {devices/lab_pin.sym} 1420 -670 0 1 {name=l47 sig_type=std_logic lab=ok}
C {devices/lab_pin.sym} 1420 -700 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -400 0 0 {name=M12
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l49 sig_type=std_logic lab=ok}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l50 sig_type=std_logic lab=second_stage}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1860 -600 0 0 {name=C1
m=1
value=8f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 1860 -630 0 1 {name=l53 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 1860 -570 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1960 -600 0 0 {name=C2
m=1
value=6f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 1960 -630 0 1 {name=l55 sig_type=std_logic lab=first_stage}
C {devices/lab_pin.sym} 1960 -570 0 1 {name=l56 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1860 -460 0 0 {name=C3
m=1
value=4f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 1860 -490 0 1 {name=l57 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1860 -430 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1960 -460 0 0 {name=C4
m=1
value=2f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 1960 -490 0 1 {name=l59 sig_type=std_logic lab=second_stage}
C {devices/lab_pin.sym} 1960 -430 0 1 {name=l60 sig_type=std_logic lab=vss}

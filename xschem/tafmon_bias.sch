v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {start-up} -560 -660 0 0 0.3 0.3 {}
T {monitor copy} 860 -210 0 0 0.3 0.3 {}
T {mirror unit 5/2, as the core's:
its current holds sense at vdd
once the loop runs} -560 -590 0 0 0.2 0.2 {}
T {0.42/5 twice, gates on pbias:
they pull sense down while the loop
is off, even with pbias at 0.85 v
(fs, -40 c); once the mirror holds
sense high they carry 1 na at tt
but 88 na at ff, 85 c} -560 -490 0 0 0.2 0.2 {}
T {10/1 diode, as m1: it gives the
stack the source voltage that nbias
gave it, and sends the stack's
current to vss instead of nbias} -560 -80 0 0 0.2 0.2 {}
T {0.42/1 injector,
narrow to limit the
kick, and off once
sense is high} 40 -590 0 0 0.2 0.2 {}
T {two units a side, 5/2:
moderate inversion, vsg
1.1 v at ss -40 c} 300 -605 0 0 0.2 0.2 {}
T {eight units of 10/1, bulk at vss,
beside m1 for the 3 x 3 array} 290 -285 0 0 0.2 0.2 {}
T {unit 10/1: ic near 0.1, copied by
the comparator's tail and sinks} 600 -200 0 0 0.2 0.2 {}
T {rs, 8 x 82.3/1.41 res_high_po_1p41,
about 154 kohm for 0.45 ua at tt,
straight pieces of one length
joined in metal} 330 -60 0 0 0.2 0.2 {}
T {one unit, 1:1} 860 -175 0 0 0.2 0.2 {}
N -480 -720 -350 -720 {lab=vdd}
N -350 -720 -320 -720 {lab=vdd}
N -320 -720 20 -720 {lab=vdd}
N 20 -720 50 -720 {lab=vdd}
N 50 -720 170 -720 {lab=vdd}
N 170 -720 200 -720 {lab=vdd}
N 200 -720 560 -720 {lab=vdd}
N 560 -720 590 -720 {lab=vdd}
N -480 440 -350 440 {lab=vss}
N -350 440 150 440 {lab=vss}
N 150 440 200 440 {lab=vss}
N 200 440 560 440 {lab=vss}
N 560 440 780 440 {lab=vss}
N -320 -650 -320 -720 {lab=vdd}
N -320 -620 -350 -620 {lab=vdd}
N -350 -620 -350 -720 {lab=vdd}
N -280 -620 -240 -620 {lab=pbias}
N -240 -620 -240 -420 {lab=pbias}
N -240 -420 -240 -360 {lab=pbias}
N -240 -360 -240 -300 {lab=pbias}
N -280 -420 -240 -420 {lab=pbias}
N -280 -300 -240 -300 {lab=pbias}
N -240 -360 200 -360 {lab=pbias}
N -320 -590 -320 -520 {lab=sense}
N -320 -520 -320 -450 {lab=sense}
N -320 -520 -60 -520 {lab=sense}
N -60 -520 -60 -620 {lab=sense}
N -60 -620 -20 -620 {lab=sense}
N -320 -390 -320 -360 {lab=leak}
N -320 -360 -320 -330 {lab=leak}
N -320 -270 -320 -210 {lab=tail}
N -320 -210 -320 -170 {lab=tail}
N -320 -210 -260 -210 {lab=tail}
N -260 -210 -260 -140 {lab=tail}
N -260 -140 -280 -140 {lab=tail}
N -320 -420 -350 -420 {lab=vss}
N -320 -300 -350 -300 {lab=vss}
N -320 -140 -350 -140 {lab=vss}
N -320 -110 -320 -80 {lab=vss}
N -320 -80 -350 -80 {lab=vss}
N -350 -420 -350 -300 {lab=vss}
N -350 -300 -350 -140 {lab=vss}
N -350 -140 -350 -80 {lab=vss}
N -350 -80 -350 440 {lab=vss}
N 20 -650 20 -720 {lab=vdd}
N 20 -620 50 -620 {lab=vdd}
N 50 -620 50 -720 {lab=vdd}
N 20 -590 20 -500 {lab=nbias}
N 20 -500 560 -500 {lab=nbias}
N 200 -650 200 -720 {lab=vdd}
N 200 -620 170 -620 {lab=vdd}
N 170 -620 170 -720 {lab=vdd}
N 240 -620 280 -620 {lab=pbias}
N 280 -620 400 -620 {lab=pbias}
N 400 -620 520 -620 {lab=pbias}
N 400 -620 400 -670 {lab=pbias}
N 200 -590 200 -560 {lab=pbias}
N 200 -560 200 -360 {lab=pbias}
N 200 -360 200 -330 {lab=pbias}
N 200 -560 280 -560 {lab=pbias}
N 280 -560 280 -620 {lab=pbias}
N 560 -650 560 -720 {lab=vdd}
N 560 -620 590 -620 {lab=vdd}
N 590 -620 590 -720 {lab=vdd}
N 560 -590 560 -500 {lab=nbias}
N 560 -500 560 -420 {lab=nbias}
N 560 -420 560 -380 {lab=nbias}
N 560 -380 560 -330 {lab=nbias}
N 560 -380 480 -380 {lab=nbias}
N 480 -380 480 -300 {lab=nbias}
N 240 -300 480 -300 {lab=nbias}
N 480 -300 520 -300 {lab=nbias}
N 560 -420 700 -420 {lab=nbias}
N 700 -420 900 -420 {lab=nbias}
N 700 -420 700 -300 {lab=nbias}
N 700 -300 740 -300 {lab=nbias}
N 200 -300 150 -300 {lab=vss}
N 150 -300 150 -190 {lab=vss}
N 150 -190 150 -110 {lab=vss}
N 150 -110 150 -30 {lab=vss}
N 150 -30 150 50 {lab=vss}
N 150 50 150 130 {lab=vss}
N 150 130 150 210 {lab=vss}
N 150 210 150 290 {lab=vss}
N 150 290 150 370 {lab=vss}
N 150 370 150 440 {lab=vss}
N 180 -190 150 -190 {lab=vss}
N 180 -110 150 -110 {lab=vss}
N 180 -30 150 -30 {lab=vss}
N 180 50 150 50 {lab=vss}
N 180 130 150 130 {lab=vss}
N 180 210 150 210 {lab=vss}
N 180 290 150 290 {lab=vss}
N 180 370 150 370 {lab=vss}
N 200 -270 200 -250 {lab=rs}
N 200 -250 200 -220 {lab=rs}
N 200 -160 200 -140 {lab=rs1}
N 200 -80 200 -60 {lab=rs2}
N 200 0 200 20 {lab=rs3}
N 200 80 200 100 {lab=rs4}
N 200 160 200 180 {lab=rs5}
N 200 240 200 260 {lab=rs6}
N 200 320 200 340 {lab=rs7}
N 200 400 200 440 {lab=vss}
N 560 -300 590 -300 {lab=vss}
N 590 -300 590 -240 {lab=vss}
N 590 -240 560 -240 {lab=vss}
N 560 -270 560 -240 {lab=vss}
N 560 -240 560 440 {lab=vss}
N 780 -330 780 -380 {lab=imon}
N 780 -380 900 -380 {lab=imon}
N 780 -300 810 -300 {lab=vss}
N 810 -300 810 -240 {lab=vss}
N 810 -240 780 -240 {lab=vss}
N 780 -270 780 -240 {lab=vss}
N 780 -240 780 440 {lab=vss}
C {devices/iopin.sym} -480 -720 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -480 440 0 1 {name=p2 lab=vss}
C {devices/opin.sym} 400 -670 3 0 {name=p3 lab=pbias}
C {devices/opin.sym} 900 -420 0 0 {name=p4 lab=nbias}
C {devices/iopin.sym} 900 -380 0 0 {name=p5 lab=imon}
C {devices/lab_wire.sym} -320 -520 0 0 {name=l1 sig_type=std_logic lab=sense}
C {devices/lab_wire.sym} -320 -360 0 0 {name=l2 sig_type=std_logic lab=leak}
C {devices/lab_wire.sym} -320 -210 0 0 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_wire.sym} 200 -250 0 0 {name=l4 sig_type=std_logic lab=rs}
C {sky130_fd_pr/pfet_01v8.sym} -300 -620 0 1 {name=MP3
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
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -300 -420 0 1 {name=MN3A
L=5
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
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -300 -300 0 1 {name=MN3B
L=5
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
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -300 -140 0 1 {name=MN3C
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
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 0 -620 0 0 {name=MP4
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
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 220 -620 0 1 {name=MP1A,MP1B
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
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 540 -620 0 0 {name=MP2A,MP2B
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
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 220 -300 0 1 {name=M2A,M2B,M2C,M2D,M2E,M2F,M2G,M2H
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
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 540 -300 0 0 {name=M1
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
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 760 -300 0 0 {name=M5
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
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 -190 0 0 {name=R1
L=82.3
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 -110 0 0 {name=R2
L=82.3
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 -30 0 0 {name=R3
L=82.3
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 50 0 0 {name=R4
L=82.3
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 130 0 0 {name=R5
L=82.3
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 210 0 0 {name=R6
L=82.3
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 290 0 0 {name=R7
L=82.3
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 370 0 0 {name=R8
L=82.3
model=res_high_po_1p41
spiceprefix=X
mult=1}

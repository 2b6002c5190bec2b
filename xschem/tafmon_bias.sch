v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -570 0 0 {name=p_vss lab=vss}
C {devices/opin.sym} -400 -540 0 0 {name=p_nbias lab=nbias}
C {devices/opin.sym} -400 -510 0 0 {name=p_pbias lab=pbias}
C {devices/iopin.sym} -400 -480 0 0 {name=p_imon lab=imon}
T {pmos mirror, 1:1} 0 -470 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MP1A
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
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {unit 5/2: moderate inversion, vsg 1.1 v at ss -40 c} 45 -388 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MP1B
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
C {devices/lab_pin.sym} 220 -430 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l6 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l7 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MP2A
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
C {devices/lab_pin.sym} 420 -430 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l11 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MP2B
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
C {devices/lab_pin.sym} 620 -430 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l15 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {widlar pair, 1:8} 0 -270 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M1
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
C {devices/lab_pin.sym} 20 -230 0 1 {name=l17 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {unit 10/1: ic near 0.1, shared with the comparator sinks} 45 -188 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M2A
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
C {devices/lab_pin.sym} 420 -230 0 1 {name=l21 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l22 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l23 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {eight units, bulk at vss} 445 -188 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=M2B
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
C {devices/lab_pin.sym} 620 -230 0 1 {name=l25 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l26 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l27 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=M2C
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
C {devices/lab_pin.sym} 820 -230 0 1 {name=l29 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l30 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l31 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=M2D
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
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l33 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l34 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l35 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=M2E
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
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l37 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l38 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l39 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=M2F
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
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l41 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l42 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l43 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=M2G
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
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l45 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l46 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l47 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=M2H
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
C {devices/lab_pin.sym} 1820 -230 0 1 {name=l49 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l50 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=l51 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=l52 sig_type=std_logic lab=vss}
T {rs, straight pieces joined in metal} 0 -70 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 20 0 0 0 {name=R1
W=1
L=58
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l53 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 20 30 0 1 {name=l54 sig_type=std_logic lab=rs1}
C {devices/lab_pin.sym} 0 0 0 0 {name=l55 sig_type=std_logic lab=vss}
T {8 x 58/1: 153 kohm sets 0.45 ua at tt} 65 12 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 220 0 0 0 {name=R2
W=1
L=58
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l56 sig_type=std_logic lab=rs1}
C {devices/lab_pin.sym} 220 30 0 1 {name=l57 sig_type=std_logic lab=rs2}
C {devices/lab_pin.sym} 200 0 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 420 0 0 0 {name=R3
W=1
L=58
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l59 sig_type=std_logic lab=rs2}
C {devices/lab_pin.sym} 420 30 0 1 {name=l60 sig_type=std_logic lab=rs3}
C {devices/lab_pin.sym} 400 0 0 0 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 620 0 0 0 {name=R4
W=1
L=58
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l62 sig_type=std_logic lab=rs3}
C {devices/lab_pin.sym} 620 30 0 1 {name=l63 sig_type=std_logic lab=rs4}
C {devices/lab_pin.sym} 600 0 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 820 0 0 0 {name=R5
W=1
L=58
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l65 sig_type=std_logic lab=rs4}
C {devices/lab_pin.sym} 820 30 0 1 {name=l66 sig_type=std_logic lab=rs5}
C {devices/lab_pin.sym} 800 0 0 0 {name=l67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1020 0 0 0 {name=R6
W=1
L=58
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l68 sig_type=std_logic lab=rs5}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l69 sig_type=std_logic lab=rs6}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1220 0 0 0 {name=R7
W=1
L=58
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l71 sig_type=std_logic lab=rs6}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l72 sig_type=std_logic lab=rs7}
C {devices/lab_pin.sym} 1200 0 0 0 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1420 0 0 0 {name=R8
W=1
L=58
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l74 sig_type=std_logic lab=rs7}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 0 0 0 {name=l76 sig_type=std_logic lab=vss}
T {start-up} 0 130 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP3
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
C {devices/lab_pin.sym} 20 170 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l78 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 230 0 1 {name=l79 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 20 200 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {mirror unit: holds sense high once running} 45 212 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MN3A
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
C {devices/lab_pin.sym} 420 170 0 1 {name=l81 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 380 200 0 0 {name=l82 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 420 230 0 1 {name=l83 sig_type=std_logic lab=leak}
C {devices/lab_pin.sym} 420 200 0 1 {name=l84 sig_type=std_logic lab=vss}
T {two in series, 0.42/20 in all: leaks nanoamps into nbias when running} 445 212 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN3B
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
C {devices/lab_pin.sym} 420 270 0 1 {name=l85 sig_type=std_logic lab=leak}
C {devices/lab_pin.sym} 380 300 0 0 {name=l86 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 420 330 0 1 {name=l87 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 420 300 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MP4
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
C {devices/lab_pin.sym} 1020 170 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 200 0 0 {name=l90 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l91 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {narrow: limits the kick while off} 1045 212 0 0 0.25 0.25 {}
T {monitor copy} 1600 130 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=M5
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
C {devices/lab_pin.sym} 1620 170 0 1 {name=l93 sig_type=std_logic lab=imon}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l94 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l96 sig_type=std_logic lab=vss}
T {one unit, 1:1} 1645 212 0 0 0.25 0.25 {}
T {wire loads, 0.2 ff/um} 0 430 0 0 0.3 0.3 {}
C {devices/capa.sym} 20 500 0 0 {name=C1
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 20 470 0 1 {name=l97 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 530 0 1 {name=l98 sig_type=std_logic lab=vss}
T {50 um} 45 490 0 0 0.25 0.25 {}
C {devices/capa.sym} 220 500 0 0 {name=C2
m=1
value=8f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 220 470 0 1 {name=l99 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 220 530 0 1 {name=l100 sig_type=std_logic lab=vss}
T {40 um} 245 490 0 0 0.25 0.25 {}
C {devices/capa.sym} 420 500 0 0 {name=C3
m=1
value=6f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 420 470 0 1 {name=l101 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 420 530 0 1 {name=l102 sig_type=std_logic lab=vss}
T {30 um} 445 490 0 0 0.25 0.25 {}

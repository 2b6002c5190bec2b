v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -700 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -670 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} -400 -640 0 0 {name=p_ok lab=ok}
C {devices/ipin.sym} -400 -610 0 0 {name=p_pbias lab=pbias}
C {devices/opin.sym} -400 -580 0 0 {name=p_rst_n lab=rst_n}
T {charging, half the widlar current} 0 -570 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MPS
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
C {devices/lab_pin.sym} 20 -530 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l2 sig_type=std_logic lab=discharge}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l3 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {switch, off while discharging} 45 -488 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPC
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
C {devices/lab_pin.sym} 20 -430 0 1 {name=l5 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l6 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l7 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {one bias mirror unit: half the branch current} 45 -388 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -450 0 0 {name=CD model=cap_mim_m3_1 W=55 L=55 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -480 0 1 {name=l9 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 500 -420 0 1 {name=l10 sig_type=std_logic lab=vss}
T {55 x 55 um, 6.0 pf: 30 us at tt on 0.225 ua} 545 -438 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -450 0 0 {name=MND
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
C {devices/lab_pin.sym} 1020 -480 0 1 {name=l11 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 980 -450 0 0 {name=l12 sig_type=std_logic lab=discharge}
C {devices/lab_pin.sym} 1020 -420 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -450 0 1 {name=l14 sig_type=std_logic lab=vss}
T {empties the ramp in about 70 ns} 1045 -438 0 0 0.25 0.25 {}
T {discharge latch, cleared once the ramp is empty} 0 -270 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPE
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
C {devices/lab_pin.sym} 20 -230 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l16 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l17 sig_type=std_logic lab=empty}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {weak: empty rises slowly, so the ramp ends near 0 v} 45 -188 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MNE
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
C {devices/lab_pin.sym} 20 -130 0 1 {name=l19 sig_type=std_logic lab=empty}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l20 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l22 sig_type=std_logic lab=vss}
T {strong: trips low on the ramp} 45 -88 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -150 0 0 {name=CE model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -180 0 1 {name=l23 sig_type=std_logic lab=empty}
C {devices/lab_pin.sym} 400 -120 0 1 {name=l24 sig_type=std_logic lab=vss}
T {hold-off for the ramp tail} 445 -138 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MRPA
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
C {devices/lab_pin.sym} 820 -230 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l26 sig_type=std_logic lab=ok}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l27 sig_type=std_logic lab=clear_n}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MRPB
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
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l30 sig_type=std_logic lab=empty}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l31 sig_type=std_logic lab=clear_n}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MRNA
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
C {devices/lab_pin.sym} 820 -130 0 1 {name=l33 sig_type=std_logic lab=clear_n}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l34 sig_type=std_logic lab=ok}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l35 sig_type=std_logic lab=clear_mid}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MRNB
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
C {devices/lab_pin.sym} 820 -30 0 1 {name=l37 sig_type=std_logic lab=clear_mid}
C {devices/lab_pin.sym} 780 0 0 0 {name=l38 sig_type=std_logic lab=empty}
C {devices/lab_pin.sym} 820 30 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MQPA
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
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l42 sig_type=std_logic lab=ok}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l43 sig_type=std_logic lab=discharge}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=MQPB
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
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l46 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l47 sig_type=std_logic lab=discharge}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=MQNA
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
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l49 sig_type=std_logic lab=discharge}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l50 sig_type=std_logic lab=ok}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l51 sig_type=std_logic lab=set_mid}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MQNB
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
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l53 sig_type=std_logic lab=set_mid}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l54 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=MHPA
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
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l58 sig_type=std_logic lab=clear_n}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l59 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -200 0 0 {name=MHPB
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
C {devices/lab_pin.sym} 2220 -230 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l62 sig_type=std_logic lab=discharge}
C {devices/lab_pin.sym} 2220 -170 0 1 {name=l63 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2220 -200 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=MHNA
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
C {devices/lab_pin.sym} 2020 -130 0 1 {name=l65 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l66 sig_type=std_logic lab=clear_n}
C {devices/lab_pin.sym} 2020 -70 0 1 {name=l67 sig_type=std_logic lab=hold_mid}
C {devices/lab_pin.sym} 2020 -100 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MHNB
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
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l69 sig_type=std_logic lab=hold_mid}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l70 sig_type=std_logic lab=discharge}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l72 sig_type=std_logic lab=vss}
T {schmitt trigger} 0 130 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MT1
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
C {devices/lab_pin.sym} 20 170 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l74 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 20 230 0 1 {name=l75 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 20 200 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {long: little crowbar on a slow ramp} 45 212 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MT2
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
C {devices/lab_pin.sym} 20 270 0 1 {name=l77 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} -20 300 0 0 {name=l78 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 20 330 0 1 {name=l79 sig_type=std_logic lab=trigger}
C {devices/lab_pin.sym} 20 300 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MT3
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
C {devices/lab_pin.sym} 20 370 0 1 {name=l81 sig_type=std_logic lab=trigger}
C {devices/lab_pin.sym} -20 400 0 0 {name=l82 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 20 430 0 1 {name=l83 sig_type=std_logic lab=bottom}
C {devices/lab_pin.sym} 20 400 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MT4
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
C {devices/lab_pin.sym} 20 470 0 1 {name=l85 sig_type=std_logic lab=bottom}
C {devices/lab_pin.sym} -20 500 0 0 {name=l86 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 20 530 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 500 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 450 0 0 {name=MT5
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
C {devices/lab_pin.sym} 420 420 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 450 0 0 {name=l90 sig_type=std_logic lab=trigger}
C {devices/lab_pin.sym} 420 480 0 1 {name=l91 sig_type=std_logic lab=bottom}
C {devices/lab_pin.sym} 420 450 0 1 {name=l92 sig_type=std_logic lab=vss}
T {sets the upper threshold, about 1.1 v at tt} 445 462 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 250 0 0 {name=MT6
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
C {devices/lab_pin.sym} 420 220 0 1 {name=l93 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 380 250 0 0 {name=l94 sig_type=std_logic lab=trigger}
C {devices/lab_pin.sym} 420 280 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 250 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {output} 800 130 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MO1P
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
C {devices/lab_pin.sym} 820 170 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 200 0 0 {name=l98 sig_type=std_logic lab=trigger}
C {devices/lab_pin.sym} 820 230 0 1 {name=l99 sig_type=std_logic lab=released_n}
C {devices/lab_pin.sym} 820 200 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MO1N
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
C {devices/lab_pin.sym} 820 270 0 1 {name=l101 sig_type=std_logic lab=released_n}
C {devices/lab_pin.sym} 780 300 0 0 {name=l102 sig_type=std_logic lab=trigger}
C {devices/lab_pin.sym} 820 330 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 300 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MO2P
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
C {devices/lab_pin.sym} 1220 170 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l106 sig_type=std_logic lab=released_n}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l107 sig_type=std_logic lab=released}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MO2N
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
C {devices/lab_pin.sym} 1220 270 0 1 {name=l109 sig_type=std_logic lab=released}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l110 sig_type=std_logic lab=released_n}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=MO3P
L=0.15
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l114 sig_type=std_logic lab=released}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l115 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {drives 0.5 pf in about 2 ns} 1645 212 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MO3N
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
C {devices/lab_pin.sym} 1620 270 0 1 {name=l117 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l118 sig_type=std_logic lab=released}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l120 sig_type=std_logic lab=vss}
T {collapse guard, runs from its own reservoir} 0 630 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MPK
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
C {devices/lab_pin.sym} 20 670 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 700 0 0 {name=l122 sig_type=std_logic lab=kill}
C {devices/lab_pin.sym} 20 730 0 1 {name=l123 sig_type=std_logic lab=keep}
C {devices/lab_pin.sym} 20 700 0 1 {name=l124 sig_type=std_logic lab=keep}
T {weak: keep lags a fast fall of vdd} 45 712 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 700 0 0 {name=CK model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 670 0 1 {name=l125 sig_type=std_logic lab=keep}
C {devices/lab_pin.sym} 400 730 0 1 {name=l126 sig_type=std_logic lab=vss}
T {holds kill high for 20 us at 0.5 v} 445 712 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 700 0 0 {name=MPD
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
C {devices/lab_pin.sym} 820 670 0 1 {name=l127 sig_type=std_logic lab=keep}
C {devices/lab_pin.sym} 780 700 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 730 0 1 {name=l129 sig_type=std_logic lab=kill}
C {devices/lab_pin.sym} 820 700 0 1 {name=l130 sig_type=std_logic lab=keep}
T {lvt: conducts once vdd is 0.5 v below keep} 845 712 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MNK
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
C {devices/lab_pin.sym} 820 770 0 1 {name=l131 sig_type=std_logic lab=kill}
C {devices/lab_pin.sym} 780 800 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 830 0 1 {name=l133 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 800 0 1 {name=l134 sig_type=std_logic lab=vss}
T {weak pull-down, loses to mpd} 845 812 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 750 0 0 {name=MNX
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
C {devices/lab_pin.sym} 1220 720 0 1 {name=l135 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l136 sig_type=std_logic lab=kill}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l137 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l138 sig_type=std_logic lab=vss}
T {empties the ramp without bias} 1245 762 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 750 0 0 {name=MNY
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
C {devices/lab_pin.sym} 1620 720 0 1 {name=l139 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 1580 750 0 0 {name=l140 sig_type=std_logic lab=kill}
C {devices/lab_pin.sym} 1620 780 0 1 {name=l141 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l142 sig_type=std_logic lab=vss}
T {asserts reset while vdd is down, beats mo3p at 0.9 v} 1645 762 0 0 0.25 0.25 {}
T {wire loads, 0.2 ff/um} 0 930 0 0 0.3 0.3 {}
C {devices/capa.sym} 20 1000 0 0 {name=C1
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 20 970 0 1 {name=l143 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l144 sig_type=std_logic lab=vss}
T {50 um} 45 990 0 0 0.25 0.25 {}
C {devices/capa.sym} 220 1000 0 0 {name=C2
m=1
value=8f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 220 970 0 1 {name=l145 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l146 sig_type=std_logic lab=vss}
T {40 um} 245 990 0 0 0.25 0.25 {}
C {devices/capa.sym} 420 1000 0 0 {name=C3
m=1
value=6f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 420 970 0 1 {name=l147 sig_type=std_logic lab=ok}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l148 sig_type=std_logic lab=vss}
T {30 um} 445 990 0 0 0.25 0.25 {}

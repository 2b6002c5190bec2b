v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hysteresis short, trim complements and centring short of tafmon_divider, drawn by hand:
tafmon_divider.tcl copies this sheet into tafmon_divider.sch} -3700 -300 0 0 0.3 0.3 {}
T {hysteresis short} -3400 -120 0 0 0.3 0.3 {}
T {trim complements} -2720 -120 0 0 0.3 0.3 {}
T {centring short} -1440 -120 0 0 0.3 0.3 {}
T {mcentre 8/0.15: about 120 ohm on
at tt, 0.1 mv on every falling
threshold while centre is low} -1200 460 0 0 0.2 0.2 {}
T {nor: minimum sizes,
drives one gate} -3140 130 0 0 0.2 0.2 {}
T {mshort 8/0.15: about 120 ohm on
at tt, which takes 0.1 mv off
the hysteresis} -2920 420 0 0 0.2 0.2 {}
T {inverters: minimum sizes, p twice n,
static inputs} -2720 -80 0 0 0.2 0.2 {}
N -3700 0 -1500 0 {}
N -3700 600 -1500 600 {}
N -3280 0 -3280 70 {}
N -3280 100 -3240 100 {}
N -3240 100 -3240 0 {}
N -3280 130 -3280 190 {}
N -3280 220 -3240 220 {}
N -3240 220 -3240 100 {}
N -3280 250 -3280 330 {}
N -3380 330 -3280 330 {}
N -3280 330 -3180 330 {}
N -3380 330 -3380 370 {}
N -3180 330 -3180 370 {}
N -3380 430 -3380 600 {}
N -3180 430 -3180 600 {}
N -3380 400 -3350 400 {}
N -3350 400 -3350 600 {}
N -3180 400 -3150 400 {}
N -3150 400 -3150 600 {}
N -3700 100 -3500 100 {}
N -3500 100 -3320 100 {}
N -3500 100 -3500 400 {}
N -3500 400 -3420 400 {}
N -3700 220 -3540 220 {}
N -3540 220 -3320 220 {}
N -3540 220 -3540 500 {}
N -3540 500 -3240 500 {}
N -3240 500 -3240 400 {}
N -3240 400 -3220 400 {}
N -3180 330 -3060 330 {}
N -3060 330 -3060 400 {}
N -3060 400 -3020 400 {}
N -2980 370 -2980 300 {}
N -2980 300 -2900 300 {}
N -2980 430 -2980 600 {}
N -2980 400 -2950 400 {}
N -2950 400 -2950 600 {}
C {devices/iopin.sym} -3700 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -3700 600 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -3700 100 0 0 {name=p3 lab=ok}
C {devices/ipin.sym} -3700 220 0 0 {name=p4 lab=test_mode}
C {devices/lab_pin.sym} -2900 300 0 1 {name=lc5 sig_type=std_logic lab=hyst}
C {devices/lab_wire.sym} -3280 160 0 0 {name=lc1 sig_type=std_logic lab=nor_mid}
C {devices/lab_wire.sym} -3100 330 0 0 {name=lc2 sig_type=std_logic lab=short_hyst}
C {sky130_fd_pr/pfet_01v8.sym} -3300 100 0 0 {name=Mnor_p_ok W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.2600 ps=2.2600 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -3300 220 0 0 {name=Mnor_p_test W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.2600 ps=2.2600 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -3400 400 0 0 {name=Mnor_n_ok W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.4200 ps=1.4200 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -3200 400 0 0 {name=Mnor_n_test W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.4200 ps=1.4200 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -3000 400 0 0 {name=Mshort W=8 L=0.15 nf=1 mult=1 ad=2.3200 as=2.3200 pd=16.5800 ps=16.5800 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -2680 0 -2680 120 {}
N -2680 150 -2660 150 {}
N -2660 150 -2660 0 {}
N -2680 180 -2680 225 {}
N -2680 225 -2680 270 {}
N -2680 225 -2620 225 {}
N -2720 150 -2720 225 {}
N -2720 225 -2720 300 {}
N -2760 225 -2720 225 {}
N -2680 330 -2680 600 {}
N -2680 300 -2660 300 {}
N -2660 300 -2660 600 {}
C {devices/ipin.sym} -2760 225 0 0 {name=p6 lab=trim0}
C {devices/lab_pin.sym} -2620 225 0 1 {name=lc7 sig_type=std_logic lab=trim0_b}
C {sky130_fd_pr/pfet_01v8.sym} -2700 150 0 0 {name=Minv_p0 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.2600 ps=2.2600 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -2700 300 0 0 {name=Minv_n0 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.4200 ps=1.4200 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -2440 0 -2440 120 {}
N -2440 150 -2420 150 {}
N -2420 150 -2420 0 {}
N -2440 180 -2440 225 {}
N -2440 225 -2440 270 {}
N -2440 225 -2380 225 {}
N -2480 150 -2480 225 {}
N -2480 225 -2480 300 {}
N -2520 225 -2480 225 {}
N -2440 330 -2440 600 {}
N -2440 300 -2420 300 {}
N -2420 300 -2420 600 {}
C {devices/ipin.sym} -2520 225 0 0 {name=p8 lab=trim1}
C {devices/lab_pin.sym} -2380 225 0 1 {name=lc9 sig_type=std_logic lab=trim1_b}
C {sky130_fd_pr/pfet_01v8.sym} -2460 150 0 0 {name=Minv_p1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.2600 ps=2.2600 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -2460 300 0 0 {name=Minv_n1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.4200 ps=1.4200 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -2200 0 -2200 120 {}
N -2200 150 -2180 150 {}
N -2180 150 -2180 0 {}
N -2200 180 -2200 225 {}
N -2200 225 -2200 270 {}
N -2200 225 -2140 225 {}
N -2240 150 -2240 225 {}
N -2240 225 -2240 300 {}
N -2280 225 -2240 225 {}
N -2200 330 -2200 600 {}
N -2200 300 -2180 300 {}
N -2180 300 -2180 600 {}
C {devices/ipin.sym} -2280 225 0 0 {name=p10 lab=trim2}
C {devices/lab_pin.sym} -2140 225 0 1 {name=lc11 sig_type=std_logic lab=trim2_b}
C {sky130_fd_pr/pfet_01v8.sym} -2220 150 0 0 {name=Minv_p2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.2600 ps=2.2600 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -2220 300 0 0 {name=Minv_n2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.4200 ps=1.4200 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -1960 0 -1960 120 {}
N -1960 150 -1940 150 {}
N -1940 150 -1940 0 {}
N -1960 180 -1960 225 {}
N -1960 225 -1960 270 {}
N -1960 225 -1900 225 {}
N -2000 150 -2000 225 {}
N -2000 225 -2000 300 {}
N -2040 225 -2000 225 {}
N -1960 330 -1960 600 {}
N -1960 300 -1940 300 {}
N -1940 300 -1940 600 {}
C {devices/ipin.sym} -2040 225 0 0 {name=p12 lab=trim3}
C {devices/lab_pin.sym} -1900 225 0 1 {name=lc13 sig_type=std_logic lab=trim3_b}
C {sky130_fd_pr/pfet_01v8.sym} -1980 150 0 0 {name=Minv_p3 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.2600 ps=2.2600 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1980 300 0 0 {name=Minv_n3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.4200 ps=1.4200 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -1720 0 -1720 120 {}
N -1720 150 -1700 150 {}
N -1700 150 -1700 0 {}
N -1720 180 -1720 225 {}
N -1720 225 -1720 270 {}
N -1720 225 -1660 225 {}
N -1760 150 -1760 225 {}
N -1760 225 -1760 300 {}
N -1800 225 -1760 225 {}
N -1720 330 -1720 600 {}
N -1720 300 -1700 300 {}
N -1700 300 -1700 600 {}
C {devices/ipin.sym} -1800 225 0 0 {name=p14 lab=trim4}
C {devices/lab_pin.sym} -1660 225 0 1 {name=lc15 sig_type=std_logic lab=trim4_b}
C {sky130_fd_pr/pfet_01v8.sym} -1740 150 0 0 {name=Minv_p4 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.2600 ps=2.2600 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1740 300 0 0 {name=Minv_n4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.4200 ps=1.4200 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -1500 0 -1040 0 {}
N -1500 600 -1040 600 {}
N -1360 0 -1360 120 {}
N -1360 150 -1340 150 {}
N -1340 150 -1340 0 {}
N -1360 180 -1360 225 {}
N -1360 225 -1360 270 {}
N -1360 225 -1300 225 {}
N -1300 225 -1300 400 {}
N -1300 400 -1180 400 {}
N -1400 150 -1400 225 {}
N -1400 225 -1400 300 {}
N -1440 225 -1400 225 {}
N -1360 330 -1360 600 {}
N -1360 300 -1340 300 {}
N -1340 300 -1340 600 {}
N -1140 370 -1140 300 {}
N -1140 300 -1060 300 {}
N -1140 430 -1140 600 {}
N -1140 400 -1110 400 {}
N -1110 400 -1110 600 {}
C {devices/ipin.sym} -1440 225 0 0 {name=p16 lab=centre}
C {devices/lab_wire.sym} -1300 320 0 0 {name=lc17 sig_type=std_logic lab=centre_b}
C {devices/lab_pin.sym} -1060 300 0 1 {name=lc18 sig_type=std_logic lab=floor}
C {sky130_fd_pr/pfet_01v8.sym} -1380 150 0 0 {name=Minv_p_centre W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.2600 ps=2.2600 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1380 300 0 0 {name=Minv_n_centre W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.4200 ps=1.4200 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1160 400 0 0 {name=Mcentre W=8 L=0.15 nf=1 mult=1 ad=2.3200 as=2.3200 pd=16.5800 ps=16.5800 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

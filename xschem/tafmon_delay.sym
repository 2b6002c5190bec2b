v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 -60 70 60 70 {}
L 4 -60 -70 -60 70 {}
L 4 60 -70 60 70 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=vdd dir=inout}
L 7 -80 -50 -60 -50 {}
T {vdd} -55 -56 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vss dir=inout}
L 7 -80 -30 -60 -30 {}
T {vss} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=ok dir=in}
L 7 -80 -10 -60 -10 {}
T {ok} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=nbias dir=in}
L 7 -80 10 -60 10 {}
T {nbias} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=pbias dir=in}
L 7 -80 30 -60 30 {}
T {pbias} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=vref dir=in}
L 7 -80 50 -60 50 {}
T {vref} -55 44 0 0 0.2 0.2 {}
B 5 77.5 47.5 82.5 52.5 {name=rst_n dir=out}
L 7 60 50 80 50 {}
T {rst_n} 55 44 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=vdd_ok dir=out}
L 7 60 30 80 30 {}
T {vdd_ok} 55 24 0 1 0.2 0.2 {}
T {@symname} 0 -100 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 75 0 0 0.2 0.2 {hcenter=true}

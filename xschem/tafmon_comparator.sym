v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=tap dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=vref dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=nbias dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=ok dir=out}
T {vdd} 5 -77 0 0 0.2 0.2 {}
T {vss} 5 60 0 0 0.2 0.2 {}
T {tap} -75 -50 0 0 0.2 0.2 {}
T {vref} -75 -10 0 0 0.2 0.2 {}
T {nbias} -75 30 0 0 0.2 0.2 {}
T {ok} 75 -10 0 1 0.2 0.2 {}
T {@symname} -60 -110 0 0 0.2 0.2 {}
T {@name} 85 -110 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -140 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
L 4 0 -160 0 -140 {}
T {vdd} 4 -140 0 0 0.2 0.2 {}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
L 4 0 160 0 140 {}
T {vss} 4 128 0 0 0.2 0.2 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=trim0 dir=in}
L 4 -120 -100 -100 -100 {}
T {trim0} -100 -104 0 0 0.2 0.2 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=trim1 dir=in}
L 4 -120 -70 -100 -70 {}
T {trim1} -100 -74 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=trim2 dir=in}
L 4 -120 -40 -100 -40 {}
T {trim2} -100 -44 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=trim3 dir=in}
L 4 -120 -10 -100 -10 {}
T {trim3} -100 -14 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=trim4 dir=in}
L 4 -120 20 -100 20 {}
T {trim4} -100 16 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=ok dir=in}
L 4 -120 50 -100 50 {}
T {ok} -100 46 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=test_mode dir=in}
L 4 -120 80 -100 80 {}
T {test_mode} -100 76 0 0 0.2 0.2 {}
B 5 -122.5 107.5 -117.5 112.5 {name=centre dir=in}
L 4 -120 110 -100 110 {}
T {centre} -100 106 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=tap dir=out}
L 4 120 0 100 0 {}
T {tap} 100 -4 0 1 0.2 0.2 {}
T {@symname} -60 -180 0 0 0.25 0.25 {}
T {@name} -60 150 0 0 0.25 0.25 {}

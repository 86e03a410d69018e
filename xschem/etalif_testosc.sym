v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
T {@symname} -60 -110 0 0 0.3 0.3 {}
T {@name} 110 -110 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=vdd dir=inout}
L 4 -120 -60 -100 -60 {}
T {vdd} -95 -64 0 0 0.15 0.15 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vss dir=inout}
L 4 -120 -40 -100 -40 {}
T {vss} -95 -44 0 0 0.15 0.15 {}
B 5 117.5 -62.5 122.5 -57.5 {name=n5p dir=inout}
L 4 100 -60 120 -60 {}
T {n5p} 95 -64 0 1 0.15 0.15 {}
B 5 117.5 -42.5 122.5 -37.5 {name=n5n dir=inout}
L 4 100 -40 120 -40 {}
T {n5n} 95 -44 0 1 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=test dir=in}
L 4 -120 0 -100 0 {}
T {test} -95 -4 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vbn dir=in}
L 4 -120 20 -100 20 {}
T {vbn} -95 16 0 0 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=osc dir=out}
L 4 100 40 120 40 {}
T {osc} 95 36 0 1 0.15 0.15 {}

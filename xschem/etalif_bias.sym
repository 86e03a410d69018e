v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -220 130 -220 {}
L 4 -130 100 130 100 {}
L 4 -130 -220 -130 100 {}
L 4 130 -220 130 100 {}
T {@symname} -60 -250 0 0 0.3 0.3 {}
T {@name} 140 -250 0 0 0.2 0.2 {}
B 5 -152.5 -202.5 -147.5 -197.5 {name=vdd dir=inout}
L 4 -150 -200 -130 -200 {}
T {vdd} -125 -204 0 0 0.15 0.15 {}
B 5 -152.5 -182.5 -147.5 -177.5 {name=vss dir=inout}
L 4 -150 -180 -130 -180 {}
T {vss} -125 -184 0 0 0.15 0.15 {}
B 5 -152.5 -142.5 -147.5 -137.5 {name=trim0 dir=in}
L 4 -150 -140 -130 -140 {}
T {trim0} -125 -144 0 0 0.15 0.15 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=trim1 dir=in}
L 4 -150 -120 -130 -120 {}
T {trim1} -125 -124 0 0 0.15 0.15 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=trim2 dir=in}
L 4 -150 -100 -130 -100 {}
T {trim2} -125 -104 0 0 0.15 0.15 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=trim3 dir=in}
L 4 -150 -80 -130 -80 {}
T {trim3} -125 -84 0 0 0.15 0.15 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=test dir=in}
L 4 -150 -40 -130 -40 {}
T {test} -125 -44 0 0 0.15 0.15 {}
B 5 147.5 -202.5 152.5 -197.5 {name=vcm dir=out}
L 4 130 -200 150 -200 {}
T {vcm} 125 -204 0 1 0.15 0.15 {}
B 5 147.5 -182.5 152.5 -177.5 {name=vcmi dir=out}
L 4 130 -180 150 -180 {}
T {vcmi} 125 -184 0 1 0.15 0.15 {}
B 5 147.5 -162.5 152.5 -157.5 {name=vbn dir=out}
L 4 130 -160 150 -160 {}
T {vbn} 125 -164 0 1 0.15 0.15 {}
B 5 147.5 -142.5 152.5 -137.5 {name=vbnt dir=out}
L 4 130 -140 150 -140 {}
T {vbnt} 125 -144 0 1 0.15 0.15 {}
B 5 147.5 -102.5 152.5 -97.5 {name=en0 dir=out}
L 4 130 -100 150 -100 {}
T {en0} 125 -104 0 1 0.15 0.15 {}
B 5 147.5 -82.5 152.5 -77.5 {name=en1 dir=out}
L 4 130 -80 150 -80 {}
T {en1} 125 -84 0 1 0.15 0.15 {}
B 5 147.5 -62.5 152.5 -57.5 {name=en2 dir=out}
L 4 130 -60 150 -60 {}
T {en2} 125 -64 0 1 0.15 0.15 {}
B 5 147.5 -42.5 152.5 -37.5 {name=en3 dir=out}
L 4 130 -40 150 -40 {}
T {en3} 125 -44 0 1 0.15 0.15 {}
B 5 147.5 -22.5 152.5 -17.5 {name=enb0 dir=out}
L 4 130 -20 150 -20 {}
T {enb0} 125 -24 0 1 0.15 0.15 {}
B 5 147.5 -2.5 152.5 2.5 {name=enb1 dir=out}
L 4 130 0 150 0 {}
T {enb1} 125 -4 0 1 0.15 0.15 {}
B 5 147.5 17.5 152.5 22.5 {name=enb2 dir=out}
L 4 130 20 150 20 {}
T {enb2} 125 16 0 1 0.15 0.15 {}
B 5 147.5 37.5 152.5 42.5 {name=enb3 dir=out}
L 4 130 40 150 40 {}
T {enb3} 125 36 0 1 0.15 0.15 {}
B 5 147.5 57.5 152.5 62.5 {name=go dir=out}
L 4 130 60 150 60 {}
T {go} 125 56 0 1 0.15 0.15 {}
B 5 -152.5 57.5 -147.5 62.5 {name=gi dir=in}
L 4 -150 60 -130 60 {}
T {gi} -125 56 0 0 0.15 0.15 {}
B 5 147.5 77.5 152.5 82.5 {name=gbo dir=out}
L 4 130 80 150 80 {}
T {gbo} 125 76 0 1 0.15 0.15 {}
B 5 -152.5 77.5 -147.5 82.5 {name=gbi dir=in}
L 4 -150 80 -130 80 {}
T {gbi} -125 76 0 0 0.15 0.15 {}

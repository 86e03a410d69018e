v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -200 130 -200 {}
L 4 -130 200 130 200 {}
L 4 -130 -200 -130 200 {}
L 4 130 -200 130 200 {}
T {@symname} -60 -230 0 0 0.3 0.3 {}
T {@name} 140 -230 0 0 0.2 0.2 {}
B 5 -152.5 -182.5 -147.5 -177.5 {name=vdd dir=inout}
L 4 -150 -180 -130 -180 {}
T {vdd} -125 -184 0 0 0.15 0.15 {}
B 5 -152.5 -162.5 -147.5 -157.5 {name=vss dir=inout}
L 4 -150 -160 -130 -160 {}
T {vss} -125 -164 0 0 0.15 0.15 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=inp dir=in}
L 4 -150 -120 -130 -120 {}
T {inp} -125 -124 0 0 0.15 0.15 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=inn dir=in}
L 4 -150 -100 -130 -100 {}
T {inn} -125 -104 0 0 0.15 0.15 {}
B 5 147.5 -122.5 152.5 -117.5 {name=outp dir=out}
L 4 130 -120 150 -120 {}
T {outp} 125 -124 0 1 0.15 0.15 {}
B 5 147.5 -102.5 152.5 -97.5 {name=outn dir=out}
L 4 130 -100 150 -100 {}
T {outn} 125 -104 0 1 0.15 0.15 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=vcmi dir=in}
L 4 -150 -60 -130 -60 {}
T {vcmi} -125 -64 0 0 0.15 0.15 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=vcm dir=in}
L 4 -150 -40 -130 -40 {}
T {vcm} -125 -44 0 0 0.15 0.15 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=vbn dir=in}
L 4 -150 -20 -130 -20 {}
T {vbn} -125 -24 0 0 0.15 0.15 {}
B 5 147.5 17.5 152.5 22.5 {name=cmo dir=out}
L 4 130 20 150 20 {}
T {cmo} 125 16 0 1 0.15 0.15 {}
B 5 -152.5 17.5 -147.5 22.5 {name=cmi dir=in}
L 4 -150 20 -130 20 {}
T {cmi} -125 16 0 0 0.15 0.15 {}
B 5 147.5 77.5 152.5 82.5 {name=fbpo dir=out}
L 4 130 80 150 80 {}
T {fbpo} 125 76 0 1 0.15 0.15 {}
B 5 -152.5 77.5 -147.5 82.5 {name=fbpi dir=in}
L 4 -150 80 -130 80 {}
T {fbpi} -125 76 0 0 0.15 0.15 {}
B 5 147.5 117.5 152.5 122.5 {name=fbno dir=out}
L 4 130 120 150 120 {}
T {fbno} 125 116 0 1 0.15 0.15 {}
B 5 -152.5 117.5 -147.5 122.5 {name=fbni dir=in}
L 4 -150 120 -130 120 {}
T {fbni} -125 116 0 0 0.15 0.15 {}
B 5 -152.5 137.5 -147.5 142.5 {name=en0 dir=in}
L 4 -150 140 -130 140 {}
T {en0} -125 136 0 0 0.15 0.15 {}
B 5 -152.5 147.5 -147.5 152.5 {name=en1 dir=in}
L 4 -150 150 -130 150 {}
T {en1} -125 146 0 0 0.15 0.15 {}
B 5 -152.5 157.5 -147.5 162.5 {name=en2 dir=in}
L 4 -150 160 -130 160 {}
T {en2} -125 156 0 0 0.15 0.15 {}
B 5 -152.5 167.5 -147.5 172.5 {name=en3 dir=in}
L 4 -150 170 -130 170 {}
T {en3} -125 166 0 0 0.15 0.15 {}
B 5 147.5 137.5 152.5 142.5 {name=enb0 dir=in}
L 4 130 140 150 140 {}
T {enb0} 125 136 0 1 0.15 0.15 {}
B 5 147.5 147.5 152.5 152.5 {name=enb1 dir=in}
L 4 130 150 150 150 {}
T {enb1} 125 146 0 1 0.15 0.15 {}
B 5 147.5 157.5 152.5 162.5 {name=enb2 dir=in}
L 4 130 160 150 160 {}
T {enb2} 125 156 0 1 0.15 0.15 {}
B 5 147.5 167.5 152.5 172.5 {name=enb3 dir=in}
L 4 130 170 150 170 {}
T {enb3} 125 166 0 1 0.15 0.15 {}

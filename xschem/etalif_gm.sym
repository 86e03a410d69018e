v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wtail=@wtail lres=@lres lload=@lload"
template="name=x1 wtail=8.034 lres=20.48 lload=192"
}
V {}
S {}
E {}
L 4 -130 -240 130 -240 {}
L 4 -130 240 130 240 {}
L 4 -130 -240 -130 240 {}
L 4 130 -240 130 240 {}
T {@symname} -60 -270 0 0 0.3 0.3 {}
T {@name} 140 -270 0 0 0.2 0.2 {}
T {wtail=@wtail lres=@lres lload=@lload} -120 245 0 0 0.15 0.15 {}
B 5 -152.5 -222.5 -147.5 -217.5 {name=vdd dir=inout}
L 4 -150 -220 -130 -220 {}
T {vdd} -125 -224 0 0 0.15 0.15 {}
B 5 -152.5 -202.5 -147.5 -197.5 {name=vss dir=inout}
L 4 -150 -200 -130 -200 {}
T {vss} -125 -204 0 0 0.15 0.15 {}
B 5 -152.5 -162.5 -147.5 -157.5 {name=inp dir=in}
L 4 -150 -160 -130 -160 {}
T {inp} -125 -164 0 0 0.15 0.15 {}
B 5 -152.5 -142.5 -147.5 -137.5 {name=inn dir=in}
L 4 -150 -140 -130 -140 {}
T {inn} -125 -144 0 0 0.15 0.15 {}
B 5 147.5 -162.5 152.5 -157.5 {name=outp dir=inout}
L 4 130 -160 150 -160 {}
T {outp} 125 -164 0 1 0.15 0.15 {}
B 5 147.5 -142.5 152.5 -137.5 {name=outn dir=inout}
L 4 130 -140 150 -140 {}
T {outn} 125 -144 0 1 0.15 0.15 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=vcm dir=in}
L 4 -150 -100 -130 -100 {}
T {vcm} -125 -104 0 0 0.15 0.15 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=vbn dir=in}
L 4 -150 -80 -130 -80 {}
T {vbn} -125 -84 0 0 0.15 0.15 {}
B 5 -152.5 37.5 -147.5 42.5 {name=en0 dir=in}
L 4 -150 40 -130 40 {}
T {en0} -125 36 0 0 0.15 0.15 {}
B 5 -152.5 57.5 -147.5 62.5 {name=en1 dir=in}
L 4 -150 60 -130 60 {}
T {en1} -125 56 0 0 0.15 0.15 {}
B 5 -152.5 77.5 -147.5 82.5 {name=en2 dir=in}
L 4 -150 80 -130 80 {}
T {en2} -125 76 0 0 0.15 0.15 {}
B 5 -152.5 97.5 -147.5 102.5 {name=en3 dir=in}
L 4 -150 100 -130 100 {}
T {en3} -125 96 0 0 0.15 0.15 {}
B 5 -152.5 137.5 -147.5 142.5 {name=enb0 dir=in}
L 4 -150 140 -130 140 {}
T {enb0} -125 136 0 0 0.15 0.15 {}
B 5 -152.5 157.5 -147.5 162.5 {name=enb1 dir=in}
L 4 -150 160 -130 160 {}
T {enb1} -125 156 0 0 0.15 0.15 {}
B 5 -152.5 177.5 -147.5 182.5 {name=enb2 dir=in}
L 4 -150 180 -130 180 {}
T {enb2} -125 176 0 0 0.15 0.15 {}
B 5 -152.5 197.5 -147.5 202.5 {name=enb3 dir=in}
L 4 -150 200 -130 200 {}
T {enb3} -125 196 0 0 0.15 0.15 {}
B 5 147.5 -62.5 152.5 -57.5 {name=cmo dir=out}
L 4 130 -60 150 -60 {}
T {cmo} 125 -64 0 1 0.15 0.15 {}
B 5 147.5 -42.5 152.5 -37.5 {name=lg dir=in}
L 4 130 -40 150 -40 {}
T {lg} 125 -44 0 1 0.15 0.15 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CONSTANT-GM CORE} -40 -320 0 0 0.4 0.4 {}
T {MN2 is four times MN1 (K = 4), so gm(MN1) = 1/RB.
RB sets 5 uA at tt. L = 2 um everywhere for matching
and output resistance.} -40 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1 L=2 W=10 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=nb}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=na}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MP2 L=2 W=10 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 -200 0 0 {name=l6 lab=nb}
C {lab_pin.sym} 220 -170 0 0 {name=l7 lab=nb}
C {lab_pin.sym} 220 -200 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MP3 L=2 W=10 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 420 -170 0 0 {name=l11 lab=vbn}
C {lab_pin.sym} 420 -200 0 0 {name=l12 lab=vdd}
T {1:1 copy of the core current into the vbn reference} 460 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=2 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l13 lab=na}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=na}
C {lab_pin.sym} 20 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN2 L=2 W=16 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l17 lab=nb}
C {lab_pin.sym} 180 0 0 0 {name=l18 lab=na}
C {lab_pin.sym} 220 30 0 0 {name=l19 lab=nr}
C {lab_pin.sym} 220 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 220 150 0 0 {name=RB W=1.41 L=57 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 120 0 0 {name=l21 lab=nr}
C {lab_pin.sym} 220 180 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 200 150 0 0 {name=l23 lab=vss}
T {RB: the same poly as every degeneration
resistor, so Gm tracks 1/R} 260 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN3 L=2 W=5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l24 lab=vbn}
C {lab_pin.sym} 380 0 0 0 {name=l25 lab=vbn}
C {lab_pin.sym} 420 30 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l27 lab=vss}
T {vbn reference diode: 5/2 at 5 uA,
every tail in the channel mirrors it} 460 -20 0 0 0.2 0.2 {}
T {START-UP} 600 -320 0 0 0.4 0.4 {}
T {MS1 is a weak pull-up (0.1 uA). With no core current,
ns rises and MS3 pulls nb to vss, which turns the PMOS
mirror fully on. Once na reaches a V_GS, MS2 holds ns
low and MS3 is off. MS3 must not tie nb to na: at ss and
-40 C that held the core at 0.3 uA with na below MS2's V_T.} 600 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MS1 L=20 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 620 -170 0 0 {name=l30 lab=ns}
C {lab_pin.sym} 620 -200 0 0 {name=l31 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MS2 L=1 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l32 lab=ns}
C {lab_pin.sym} 580 0 0 0 {name=l33 lab=na}
C {lab_pin.sym} 620 30 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MS3 L=1 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l36 lab=nb}
C {lab_pin.sym} 780 0 0 0 {name=l37 lab=ns}
C {lab_pin.sym} 820 30 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l39 lab=vss}
T {COMMON-MODE LEVELS} 1000 -320 0 0 0.4 0.4 {}
T {vcm = 2/3 vdd and vcmi = 11/18 vdd: 1.20 V and 1.10 V at 1.8 V.
10 uA through the string. The MIM caps keep the lines quiet.} 1000 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -150 0 0 {name=RC1 W=0.69 L=127 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -180 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 1000 -120 0 0 {name=l41 lab=vcm}
C {lab_pin.sym} 980 -150 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=RC2 W=0.69 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l43 lab=vcm}
C {lab_pin.sym} 1000 30 0 0 {name=l44 lab=vcmi}
C {lab_pin.sym} 980 0 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 150 0 0 {name=RC3 W=0.69 L=233 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 120 0 0 {name=l46 lab=vcmi}
C {lab_pin.sym} 1000 180 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 980 150 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -100 0 0 {name=CV1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -130 0 0 {name=l49 lab=vcm}
C {lab_pin.sym} 1200 -70 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -100 0 0 {name=CV2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -130 0 0 {name=l51 lab=vcmi}
C {lab_pin.sym} 1300 -70 0 0 {name=l52 lab=vss}
C {devices/capa.sym} 1400 -100 0 0 {name=CW1 m=1 value=100f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1400 -130 0 0 {name=l53 lab=vcm}
C {lab_pin.sym} 1400 -70 0 0 {name=l54 lab=vss}
C {devices/capa.sym} 1500 -100 0 0 {name=CW2 m=1 value=100f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1500 -130 0 0 {name=l55 lab=vbn}
C {lab_pin.sym} 1500 -70 0 0 {name=l56 lab=vss}
T {Wire loads: vcm and vbn run to all
nine transconductors (about 1 mm)} 1350 -20 0 0 0.2 0.2 {}
T {SLICE ENABLES} -40 300 0 0 0.4 0.4 {}
T {vbsK follows vbn when trimK is high and is pulled to vss when low.
vbstK and vbnt, for the load termination, also go to vss in test mode.
Minimum-length switches: they carry no current, only a gate line.} -40 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=MPI0 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} -20 450 0 0 {name=l102 lab=trim0}
C {lab_pin.sym} 20 480 0 0 {name=l103 lab=enb0}
C {lab_pin.sym} 20 450 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=MNI0 L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 520 0 0 {name=l105 lab=enb0}
C {lab_pin.sym} -20 550 0 0 {name=l106 lab=trim0}
C {lab_pin.sym} 20 580 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 20 550 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 450 0 0 {name=MTN0 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 420 0 0 {name=l109 lab=vbn}
C {lab_pin.sym} 180 450 0 0 {name=l110 lab=trim0}
C {lab_pin.sym} 220 480 0 0 {name=l111 lab=vbs0}
C {lab_pin.sym} 220 450 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 450 0 0 {name=MTP0 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 420 0 0 {name=l113 lab=vbn}
C {lab_pin.sym} 380 450 0 0 {name=l114 lab=enb0}
C {lab_pin.sym} 420 480 0 0 {name=l115 lab=vbs0}
C {lab_pin.sym} 420 450 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=MTD0 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 420 0 0 {name=l117 lab=vbs0}
C {lab_pin.sym} 580 450 0 0 {name=l118 lab=enb0}
C {lab_pin.sym} 620 480 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 620 450 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 450 0 0 {name=MUN0 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 420 0 0 {name=l121 lab=vbs0}
C {lab_pin.sym} 780 450 0 0 {name=l122 lab=testb}
C {lab_pin.sym} 820 480 0 0 {name=l123 lab=vbst0}
C {lab_pin.sym} 820 450 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 450 0 0 {name=MUP0 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 420 0 0 {name=l125 lab=vbs0}
C {lab_pin.sym} 980 450 0 0 {name=l126 lab=test}
C {lab_pin.sym} 1020 480 0 0 {name=l127 lab=vbst0}
C {lab_pin.sym} 1020 450 0 0 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 450 0 0 {name=MUD0 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 420 0 0 {name=l129 lab=vbst0}
C {lab_pin.sym} 1180 450 0 0 {name=l130 lab=test}
C {lab_pin.sym} 1220 480 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1220 450 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=MPI1 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} -20 750 0 0 {name=l134 lab=trim1}
C {lab_pin.sym} 20 780 0 0 {name=l135 lab=enb1}
C {lab_pin.sym} 20 750 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 850 0 0 {name=MNI1 L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 820 0 0 {name=l137 lab=enb1}
C {lab_pin.sym} -20 850 0 0 {name=l138 lab=trim1}
C {lab_pin.sym} 20 880 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 20 850 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 750 0 0 {name=MTN1 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 720 0 0 {name=l141 lab=vbn}
C {lab_pin.sym} 180 750 0 0 {name=l142 lab=trim1}
C {lab_pin.sym} 220 780 0 0 {name=l143 lab=vbs1}
C {lab_pin.sym} 220 750 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 750 0 0 {name=MTP1 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 720 0 0 {name=l145 lab=vbn}
C {lab_pin.sym} 380 750 0 0 {name=l146 lab=enb1}
C {lab_pin.sym} 420 780 0 0 {name=l147 lab=vbs1}
C {lab_pin.sym} 420 750 0 0 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 750 0 0 {name=MTD1 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 720 0 0 {name=l149 lab=vbs1}
C {lab_pin.sym} 580 750 0 0 {name=l150 lab=enb1}
C {lab_pin.sym} 620 780 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 620 750 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 750 0 0 {name=MUN1 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 720 0 0 {name=l153 lab=vbs1}
C {lab_pin.sym} 780 750 0 0 {name=l154 lab=testb}
C {lab_pin.sym} 820 780 0 0 {name=l155 lab=vbst1}
C {lab_pin.sym} 820 750 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 750 0 0 {name=MUP1 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 720 0 0 {name=l157 lab=vbs1}
C {lab_pin.sym} 980 750 0 0 {name=l158 lab=test}
C {lab_pin.sym} 1020 780 0 0 {name=l159 lab=vbst1}
C {lab_pin.sym} 1020 750 0 0 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 750 0 0 {name=MUD1 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 720 0 0 {name=l161 lab=vbst1}
C {lab_pin.sym} 1180 750 0 0 {name=l162 lab=test}
C {lab_pin.sym} 1220 780 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1220 750 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1050 0 0 {name=MPI2 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1020 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} -20 1050 0 0 {name=l166 lab=trim2}
C {lab_pin.sym} 20 1080 0 0 {name=l167 lab=enb2}
C {lab_pin.sym} 20 1050 0 0 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1150 0 0 {name=MNI2 L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1120 0 0 {name=l169 lab=enb2}
C {lab_pin.sym} -20 1150 0 0 {name=l170 lab=trim2}
C {lab_pin.sym} 20 1180 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 20 1150 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1050 0 0 {name=MTN2 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1020 0 0 {name=l173 lab=vbn}
C {lab_pin.sym} 180 1050 0 0 {name=l174 lab=trim2}
C {lab_pin.sym} 220 1080 0 0 {name=l175 lab=vbs2}
C {lab_pin.sym} 220 1050 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1050 0 0 {name=MTP2 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1020 0 0 {name=l177 lab=vbn}
C {lab_pin.sym} 380 1050 0 0 {name=l178 lab=enb2}
C {lab_pin.sym} 420 1080 0 0 {name=l179 lab=vbs2}
C {lab_pin.sym} 420 1050 0 0 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1050 0 0 {name=MTD2 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1020 0 0 {name=l181 lab=vbs2}
C {lab_pin.sym} 580 1050 0 0 {name=l182 lab=enb2}
C {lab_pin.sym} 620 1080 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 620 1050 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1050 0 0 {name=MUN2 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1020 0 0 {name=l185 lab=vbs2}
C {lab_pin.sym} 780 1050 0 0 {name=l186 lab=testb}
C {lab_pin.sym} 820 1080 0 0 {name=l187 lab=vbst2}
C {lab_pin.sym} 820 1050 0 0 {name=l188 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1050 0 0 {name=MUP2 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1020 0 0 {name=l189 lab=vbs2}
C {lab_pin.sym} 980 1050 0 0 {name=l190 lab=test}
C {lab_pin.sym} 1020 1080 0 0 {name=l191 lab=vbst2}
C {lab_pin.sym} 1020 1050 0 0 {name=l192 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1050 0 0 {name=MUD2 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1020 0 0 {name=l193 lab=vbst2}
C {lab_pin.sym} 1180 1050 0 0 {name=l194 lab=test}
C {lab_pin.sym} 1220 1080 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 1220 1050 0 0 {name=l196 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1350 0 0 {name=MPI3 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1320 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} -20 1350 0 0 {name=l198 lab=trim3}
C {lab_pin.sym} 20 1380 0 0 {name=l199 lab=enb3}
C {lab_pin.sym} 20 1350 0 0 {name=l200 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1450 0 0 {name=MNI3 L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1420 0 0 {name=l201 lab=enb3}
C {lab_pin.sym} -20 1450 0 0 {name=l202 lab=trim3}
C {lab_pin.sym} 20 1480 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 20 1450 0 0 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1350 0 0 {name=MTN3 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1320 0 0 {name=l205 lab=vbn}
C {lab_pin.sym} 180 1350 0 0 {name=l206 lab=trim3}
C {lab_pin.sym} 220 1380 0 0 {name=l207 lab=vbs3}
C {lab_pin.sym} 220 1350 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1350 0 0 {name=MTP3 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1320 0 0 {name=l209 lab=vbn}
C {lab_pin.sym} 380 1350 0 0 {name=l210 lab=enb3}
C {lab_pin.sym} 420 1380 0 0 {name=l211 lab=vbs3}
C {lab_pin.sym} 420 1350 0 0 {name=l212 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1350 0 0 {name=MTD3 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1320 0 0 {name=l213 lab=vbs3}
C {lab_pin.sym} 580 1350 0 0 {name=l214 lab=enb3}
C {lab_pin.sym} 620 1380 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 620 1350 0 0 {name=l216 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1350 0 0 {name=MUN3 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1320 0 0 {name=l217 lab=vbs3}
C {lab_pin.sym} 780 1350 0 0 {name=l218 lab=testb}
C {lab_pin.sym} 820 1380 0 0 {name=l219 lab=vbst3}
C {lab_pin.sym} 820 1350 0 0 {name=l220 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1350 0 0 {name=MUP3 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1320 0 0 {name=l221 lab=vbs3}
C {lab_pin.sym} 980 1350 0 0 {name=l222 lab=test}
C {lab_pin.sym} 1020 1380 0 0 {name=l223 lab=vbst3}
C {lab_pin.sym} 1020 1350 0 0 {name=l224 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1350 0 0 {name=MUD3 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1320 0 0 {name=l225 lab=vbst3}
C {lab_pin.sym} 1180 1350 0 0 {name=l226 lab=test}
C {lab_pin.sym} 1220 1380 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 1220 1350 0 0 {name=l228 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1650 0 0 {name=MPT L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1620 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} -20 1650 0 0 {name=l230 lab=test}
C {lab_pin.sym} 20 1680 0 0 {name=l231 lab=testb}
C {lab_pin.sym} 20 1650 0 0 {name=l232 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1750 0 0 {name=MNT L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1720 0 0 {name=l233 lab=testb}
C {lab_pin.sym} -20 1750 0 0 {name=l234 lab=test}
C {lab_pin.sym} 20 1780 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 20 1750 0 0 {name=l236 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1650 0 0 {name=MCN L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1620 0 0 {name=l237 lab=vbn}
C {lab_pin.sym} 780 1650 0 0 {name=l238 lab=testb}
C {lab_pin.sym} 820 1680 0 0 {name=l239 lab=vbnt}
C {lab_pin.sym} 820 1650 0 0 {name=l240 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1650 0 0 {name=MCP L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1620 0 0 {name=l241 lab=vbn}
C {lab_pin.sym} 980 1650 0 0 {name=l242 lab=test}
C {lab_pin.sym} 1020 1680 0 0 {name=l243 lab=vbnt}
C {lab_pin.sym} 1020 1650 0 0 {name=l244 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1650 0 0 {name=MCD L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1620 0 0 {name=l245 lab=vbnt}
C {lab_pin.sym} 1180 1650 0 0 {name=l246 lab=test}
C {lab_pin.sym} 1220 1680 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 1220 1650 0 0 {name=l248 lab=vss}
T {PORTS} 1700 -320 0 0 0.4 0.4 {}
C {iopin.sym} 1700 -280 0 0 {name=p0 lab=vdd}
C {iopin.sym} 1700 -260 0 0 {name=p1 lab=vss}
C {ipin.sym} 1700 -240 0 0 {name=p2 lab=trim0}
C {ipin.sym} 1700 -220 0 0 {name=p3 lab=trim1}
C {ipin.sym} 1700 -200 0 0 {name=p4 lab=trim2}
C {ipin.sym} 1700 -180 0 0 {name=p5 lab=trim3}
C {ipin.sym} 1700 -160 0 0 {name=p6 lab=test}
C {opin.sym} 1700 -140 0 0 {name=p7 lab=vcm}
C {opin.sym} 1700 -120 0 0 {name=p8 lab=vcmi}
C {opin.sym} 1700 -100 0 0 {name=p9 lab=vbn}
C {opin.sym} 1700 -80 0 0 {name=p10 lab=vbs0}
C {opin.sym} 1700 -60 0 0 {name=p11 lab=vbs1}
C {opin.sym} 1700 -40 0 0 {name=p12 lab=vbs2}
C {opin.sym} 1700 -20 0 0 {name=p13 lab=vbs3}
C {opin.sym} 1700 0 0 0 {name=p14 lab=vbnt}
C {opin.sym} 1700 20 0 0 {name=p15 lab=vbst0}
C {opin.sym} 1700 40 0 0 {name=p16 lab=vbst1}
C {opin.sym} 1700 60 0 0 {name=p17 lab=vbst2}
C {opin.sym} 1700 80 0 0 {name=p18 lab=vbst3}

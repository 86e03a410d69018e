v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CONSTANT-GM CORE} -40 -420 0 0 0.4 0.4 {}
T {MN2 is four times MN1, so gm(MN1) = 1/RB and the current goes as 1/(mu RB^2).} -40 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1 L=4 W=8 nf=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=l2 lab=vdd}
T {8/4 in 1 um fingers, the same
finger as MBC, so the blend copies
the core current exactly} -160 -180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MP2 L=4 W=8 nf=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 -200 0 0 {name=l4 lab=vdd}
T {L = 4 um keeps the core
within 1 % over the supply} 240 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=2 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l6 lab=vss}
T {unit device of the K = 4 pair} -120 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN2 L=2 W=16 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 0 0 0 {name=l7 lab=vss}
T {four MN1 fingers (K = 4)} 240 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 220 100 0 0 {name=RB W=1 L=40.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 130 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 200 100 0 0 {name=l9 lab=vss}
T {RB: 5.0 uA at tt, 27 C; W = 1 um
as the transconductors' degeneration} 240 90 0 0 0.15 0.15 {}
N 20 -170 20 -60 {}
N 20 -60 20 -30 {}
N -20 0 -20 -60 {}
N -20 -60 20 -60 {}
N 20 -60 100 -60 {lab=na}
N 100 -60 100 0 {}
N 100 0 180 0 {}
N 100 -60 300 -60 {}
N 300 -60 300 0 {}
N 300 0 380 0 {}
N 300 0 300 200 {}
N 300 200 1300 200 {}
N 1300 200 1300 120 {}
N 220 -170 220 -140 {}
N 220 -140 220 -30 {}
N 180 -200 180 -140 {}
N 180 -140 220 -140 {}
N -20 -200 -20 -250 {}
N -20 -250 180 -250 {}
N 180 -250 180 -200 {}
N 220 -140 620 -140 {lab=nb}
N 620 -140 620 -30 {}
N 620 -140 620 -320 {}
N 620 -320 2280 -320 {}
N 2280 -320 2280 -200 {}
N 220 30 220 70 {lab=nr}
C {lab_wire.sym} 100 -60 0 0 {name=w1 lab=na}
C {lab_wire.sym} 620 -140 0 0 {name=w2 lab=nb}
C {lab_wire.sym} 220 70 0 0 {name=w3 lab=nr}
C {lab_wire.sym} 540 -100 0 0 {name=w4 lab=ns}
C {lab_wire.sym} 1340 -120 0 0 {name=w5 lab=va}
C {lab_wire.sym} 1100 -100 0 0 {name=w6 lab=vb}
C {lab_wire.sym} 1500 -280 0 0 {name=w7 lab=go}
C {lab_wire.sym} 1300 -140 0 0 {name=w8 lab=dl}
C {lab_wire.sym} 1340 60 0 0 {name=w9 lab=tl}
C {lab_wire.sym} 1840 -100 0 0 {name=w10 lab=sv}
T {START-UP, CONSTANT-GM} 360 -420 0 0 0.4 0.4 {}
T {MS1 is a weak pull-up. With no core current ns rises and MS3
pulls nb to vss, which turns the PMOS mirror fully on. Once na
reaches a V_GS, MS2 holds ns low and MS3 lets go.} 360 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MS1 L=20 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 420 -200 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=l12 lab=vss}
T {long and narrow:
about 0.1 uA} 440 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MS2 L=1 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l14 lab=vss}
T {strong against MS1} 380 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MS3 L=1 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
T {pulls nb, never ties it to na} 580 50 0 0 0.15 0.15 {}
N 420 -170 420 -100 {}
N 420 -100 420 -30 {}
N 420 -100 540 -100 {lab=ns}
N 540 -100 540 0 {}
N 540 0 580 0 {}
T {V/R CORE} 760 -420 0 0 0.4 0.4 {}
T {The OTA holds vb at va, so RV carries V_GS(MV1)/RV. MV1 runs just above its
zero-temperature-coefficient point, so the current goes as 1/RV alone.} 760 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MV3 L=4 W=8 nf=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 820 -200 0 0 {name=l18 lab=vdd}
T {as MP1} 840 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MV4 L=4 W=8 nf=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1020 -200 0 0 {name=l20 lab=vdd}
T {as MP1} 1040 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MV1 L=4 W=1.2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l22 lab=vss}
T {V_GS 0.94 V at 5 uA,
slightly above the ZTC point
to offset RV's +0.5e-3/K} 700 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1020 0 0 0 {name=RV W=1 L=578 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1000 0 0 0 {name=l24 lab=vss}
T {RV: 5.0 uA at tt, 27 C} 1040 40 0 0 0.15 0.15 {}
N 820 -170 820 -120 {}
N 820 -120 820 -60 {}
N 820 -60 820 -30 {}
N 780 0 780 -60 {}
N 780 -60 820 -60 {}
N 1020 -170 1020 -100 {}
N 1020 -100 1020 -30 {}
N 780 -200 780 -250 {}
N 780 -250 980 -250 {}
N 980 -250 980 -200 {}
N 980 -280 980 -250 {}
N 820 -120 1340 -120 {lab=va}
N 1340 -120 1340 0 {}
N 1340 0 1380 0 {}
N 1340 -120 1600 -120 {}
N 1600 -120 1600 0 {}
N 1600 0 1680 0 {}
N 1020 -100 1100 -100 {lab=vb}
N 1100 -100 1100 0 {}
N 1100 0 1180 0 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MA4 L=2 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1220 -200 0 0 {name=l26 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MA5 L=2 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1420 -200 0 0 {name=l28 lab=vdd}
T {OTA load, 1.25 uA a side} 1240 -270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MA1 L=1 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 0 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MA2 L=1 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 0 0 0 {name=l30 lab=vss}
T {OTA pair near weak inversion
for the lowest offset} 1440 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 120 0 0 {name=MA3 L=2 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 150 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1340 120 0 0 {name=l32 lab=vss}
T {half of MN1: 2.5 uA tail,
biased from the constant-gm core} 1360 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 -160 0 0 {name=CG model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 -130 0 0 {name=l33 lab=vdd}
T {dominant pole of the V/R loop: 5 pF puts its crossover near 3 MHz, below the pole that RV and the gate of MA1 make at vb} 1580 -170 0 0 0.15 0.15 {}
N 1220 -170 1220 -140 {}
N 1220 -140 1220 -30 {}
N 1180 -200 1180 -140 {}
N 1180 -140 1220 -140 {}
N 1220 -140 1300 -140 {lab=dl}
N 1300 -140 1300 -200 {}
N 1300 -200 1380 -200 {}
N 1420 -170 1420 -100 {}
N 1420 -100 1420 -30 {}
N 1420 -100 1500 -100 {}
N 1500 -100 1500 -190 {}
N 1500 -190 1500 -280 {}
N 1500 -190 1560 -190 {}
N 1500 -280 1920 -280 {}
N 1220 30 1220 60 {}
N 1220 60 1340 60 {lab=tl}
N 1340 60 1420 60 {}
N 1420 60 1420 30 {}
N 1340 60 1340 90 {}
T {START-UP, V/R} 1640 -420 0 0 0.4 0.4 {}
T {As the constant-gm start-up, acting on g
while va is below a V_GS.} 1640 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -200 0 0 {name=MSV1 L=20 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -230 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1720 -200 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1680 -200 0 0 {name=l36 lab=vss}
T {as MS1} 1740 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MSV2 L=1 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 30 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1720 0 0 0 {name=l38 lab=vss}
T {as MS2} 1740 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=MSV3 L=1 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1920 0 0 0 {name=l40 lab=vss}
T {as MS3} 1940 40 0 0 0.15 0.15 {}
N 1720 -170 1720 -100 {}
N 1720 -100 1720 -30 {}
N 1720 -100 1840 -100 {lab=sv}
N 1840 -100 1840 0 {}
N 1840 0 1880 0 {}
N 1920 -280 1920 -30 {}
T {BLEND AND REFERENCE} 2040 -420 0 0 0.4 0.4 {}
T {The reference diode sums a/8 of the V/R current (MBV, W = a, nf = a) and
(8 - a)/8 of the constant-gm current (MBC, W = 8 - a, nf = 8 - a).
a = 4 here. For a = 0 or 8, delete the device that would get W = 0.} 2040 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -200 0 0 {name=MBV L=4 W=4 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -230 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 2120 -200 0 0 {name=l42 lab=vdd}
T {a = 4 fingers of MV4} 2140 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -200 0 0 {name=MBC L=4 W=4 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -230 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 2320 -200 0 0 {name=l44 lab=vdd}
T {8 - a = 4 fingers of MP2} 2340 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MREF L=4 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 30 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 2220 0 0 0 {name=l46 lab=vss}
T {vbn reference diode, 4/4 at 5 uA:
every mirror in the channel copies it} 2100 50 0 0 0.15 0.15 {}
C {devices/capa.sym} 2400 -60 0 0 {name=CW1 m=1 value=100f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 2400 -30 0 0 {name=l47 lab=vss}
T {vbn to the nine cells} 2420 -40 0 0 0.15 0.15 {}
N 2080 -280 2080 -200 {}
N 2120 -170 2120 -100 {}
N 2120 -100 2220 -100 {}
N 2220 -100 2320 -100 {}
N 2320 -100 2320 -170 {}
N 2220 -100 2220 -60 {}
N 2220 -60 2220 -30 {}
N 2180 0 2180 -60 {}
N 2180 -60 2220 -60 {}
N 2320 -100 2400 -100 {}
N 2400 -100 2400 -90 {}
N 2400 -100 2400 -160 {}
C {opin.sym} 2400 -160 0 0 {name=p9 lab=vbn}
T {COMMON-MODE LEVELS} 2480 -420 0 0 0.4 0.4 {}
T {A copy of the reference current in RCA + RCB. Both levels are that current times resistors
of the reference's own width, so each is a resistor ratio times V_BE and dV_BE. RCB sets vcmi, and
each 1 um of RCA adds 2.3 mV to vcm.} 2480 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -200 0 0 {name=MCM L=4 W=8 nf=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -230 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 2520 -200 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 2480 -200 0 0 {name=l200 lab=gbi}
T {1:1 with MG1, MG2} 2540 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2520 -60 0 0 {name=RCA W=0.35 L=17.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 -60 0 0 {name=l50 lab=vss}
T {vcm - vcmi = 0.04 V: vcm at 1.20 V,
the least that keeps the gm tails
50 mV at ff} 2540 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2520 60 0 0 {name=RCB W=0.35 L=501.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2520 90 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 2500 60 0 0 {name=l52 lab=vss}
T {vcmi = 1.16 V, the IF amplifier's input level} 2540 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 -100 0 0 {name=CV1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2640 -70 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 30 0 0 {name=CV2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2640 60 0 0 {name=l54 lab=vss}
T {0.8 pF each: holds the lines
against gate kickback} 2660 -20 0 0 0.15 0.15 {}
C {devices/capa.sym} 2760 -100 0 0 {name=CW2 m=1 value=100f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 2760 -70 0 0 {name=l55 lab=vss}
T {vcm to the nine cells} 2780 -90 0 0 0.15 0.15 {}
N 2520 -170 2520 -130 {}
N 2520 -130 2520 -90 {}
N 2520 -30 2520 0 {}
N 2520 0 2520 30 {}
N 2520 -130 2640 -130 {}
N 2640 -130 2760 -130 {}
N 2760 -130 2860 -130 {}
N 2520 0 2640 0 {}
N 2640 0 2860 0 {}
C {opin.sym} 2860 -130 0 0 {name=p7 lab=vcm}
C {opin.sym} 2860 0 0 0 {name=p8 lab=vcmi}
T {COMMON-MODE REFERENCE} 3000 -420 0 0 0.4 0.4 {}
T {Current-mode bandgap. The OTA holds ea and eb equal, so each branch carries dV_BE/RG1 + V_BE/RG2,
whose two temperature terms cancel. The current goes as 1/R, so vcm does not follow the resistor corner.} 3000 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -200 0 0 {name=MG2 L=4 W=8 nf=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -230 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 3120 -200 0 0 {name=l202 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -200 0 0 {name=MG1 L=4 W=8 nf=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -230 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 3320 -200 0 0 {name=l204 lab=vdd}
T {8/4 at 2.3 uA: the low density
keeps gb high enough for the OTA
pair at ss, 1.7 V and -40 C} 3340 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 3120 0 0 0 {name=RG1 W=0.35 L=62 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3100 0 0 0 {name=l205 lab=vss}
T {dV_BE resistor, 1 uA in QG1;
length trimmed for a flat vcm} 3140 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/pnp_05v5.sym} 3100 100 0 0 {name=QG2 model=pnp_05v5_W0p68L0p68 m=8 spiceprefix=X}
C {lab_pin.sym} 3080 100 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 3120 130 0 0 {name=l207 lab=vss}
T {eight of QG1, placed around it} 3000 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 3040 40 0 0 {name=RG2B W=0.35 L=520 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3040 70 0 0 {name=l208 lab=vss}
C {lab_pin.sym} 3020 40 0 0 {name=l209 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 3300 100 0 0 {name=QG1 model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
C {lab_pin.sym} 3280 100 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 3320 130 0 0 {name=l211 lab=vss}
T {small emitter: V_BE stays
above 0.64 V at 85 C for the
OTA's input common mode} 3340 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 3420 40 0 0 {name=RG2A W=0.35 L=520 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3420 70 0 0 {name=l212 lab=vss}
C {lab_pin.sym} 3400 40 0 0 {name=l213 lab=vss}
T {V_BE/RG2, 1.3 uA a branch;
RG2A, RG2B, RCA, RCB and RG1
share one width for the ratios} 3440 0 0 0 0.15 0.15 {}
N 3080 -200 3080 -270 {}
N 3080 -270 3280 -270 {}
N 3280 -270 3280 -200 {}
N 3280 -270 3560 -270 {}
N 3560 -100 3600 -100 {}
N 3600 -100 3720 -100 {}
N 3120 -170 3120 -60 {}
N 3120 -60 3120 -30 {}
N 3120 30 3120 70 {}
N 3120 -60 3040 -60 {}
N 3040 -60 3040 10 {}
N 3320 -170 3320 -60 {}
N 3320 -60 3320 70 {}
N 3320 -60 3420 -60 {}
N 3420 -60 3420 10 {}
C {lab_wire.sym} 3560 -100 0 0 {name=w20 lab=gbo}
C {lab_wire.sym} 3040 -60 0 0 {name=w21 lab=eb}
C {lab_wire.sym} 3120 70 0 0 {name=w22 lab=eq}
C {lab_wire.sym} 3420 -60 0 0 {name=w23 lab=ea}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 -40 0 0 {name=CGG model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 -10 0 0 {name=l214 lab=vdd}
T {0.8 pF: dominant pole
of the reference loop} 3460 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -200 0 0 {name=MGA5 L=4 W=4 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 -230 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 3720 -200 0 0 {name=l216 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -200 0 0 {name=MGA4 L=4 W=4 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 -230 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 3920 -200 0 0 {name=l218 lab=vdd}
T {OTA load at the density of MG1,
so dk sits at gb and the pair
has no systematic offset} 3940 -290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3700 0 0 0 {name=MGA2 L=1 W=16 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3680 0 0 0 {name=l219 lab=ea}
C {lab_pin.sym} 3720 0 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3900 0 0 0 {name=MGA1 L=1 W=16 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3880 0 0 0 {name=l221 lab=eb}
C {lab_pin.sym} 3920 0 0 1 {name=l222 lab=vss}
T {low-threshold pair in weak inversion:
the inputs sit at V_BE, 0.64 V when hot,
and the tail keeps 0.2 V} 3940 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 120 0 0 {name=MGA3 L=2 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3780 120 0 0 {name=l223 lab=na}
C {lab_pin.sym} 3820 150 0 0 {name=l224 lab=vss}
C {lab_pin.sym} 3820 120 0 1 {name=l225 lab=vss}
T {as MA3: 2.5 uA tail
from the constant-gm core} 3840 140 0 0 0.15 0.15 {}
N 3600 -100 3600 -70 {}
N 3720 -170 3720 -100 {}
N 3720 -100 3720 -30 {}
N 3680 -200 3680 -250 {}
N 3680 -250 3880 -250 {}
N 3880 -250 3880 -200 {}
N 3880 -200 3880 -140 {}
N 3880 -140 3920 -140 {}
N 3920 -170 3920 -140 {}
N 3920 -140 3920 -30 {}
N 3720 30 3720 60 {}
N 3720 60 3820 60 {}
N 3820 60 3920 60 {}
N 3920 60 3920 30 {}
N 3820 60 3820 90 {}
C {lab_wire.sym} 3880 -140 0 0 {name=w24 lab=dk}
C {lab_wire.sym} 3820 60 0 0 {name=w25 lab=tk}
T {START-UP, REFERENCE} 4100 -420 0 0 0.4 0.4 {}
T {As the core start-ups, acting on gb
while vcm is below a V_GS.} 4100 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4100 -200 0 0 {name=MSG1 L=20 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4120 -230 0 0 {name=l226 lab=vdd}
C {lab_pin.sym} 4120 -200 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 4080 -200 0 0 {name=l228 lab=vss}
T {as MS1} 4140 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4100 0 0 0 {name=MSG2 L=1 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4080 0 0 0 {name=l229 lab=vcm}
C {lab_pin.sym} 4120 30 0 0 {name=l230 lab=vss}
C {lab_pin.sym} 4120 0 0 1 {name=l231 lab=vss}
T {sensed on vcm, which sits
well above a V_GS once up} 4000 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 0 0 0 {name=MSG3 L=1 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4320 -30 0 1 {name=l232 lab=gbo}
C {lab_pin.sym} 4320 30 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 4320 0 0 1 {name=l234 lab=vss}
T {as MS3} 4340 40 0 0 0.15 0.15 {}
N 4120 -170 4120 -100 {}
N 4120 -100 4120 -30 {}
N 4120 -100 4240 -100 {}
N 4240 -100 4240 0 {}
N 4240 0 4280 0 {}
C {lab_wire.sym} 4240 -100 0 0 {name=w26 lab=sg}
T {SLICE ENABLES} -40 280 0 0 0.4 0.4 {}
T {Each trim bit drives enb and en through its own inverter. The lines are logic only: every cell
builds its own slice tails from vbn and switches them with enK and enbK, some 54 small gates a line.} -40 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MIP0 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l61 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MIN0 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MEP0 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 220 400 0 0 {name=l65 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MEN0 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 530 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 220 500 0 0 {name=l67 lab=vss}
N -20 400 -20 450 {}
N -20 450 -20 500 {}
N -100 450 -20 450 {}
N 20 430 20 450 {}
N 20 450 20 470 {}
N 20 450 180 450 {}
N 180 400 180 450 {}
N 180 450 180 500 {}
N 220 430 220 450 {}
N 220 450 220 470 {}
N 220 450 300 450 {}
N 300 450 300 500 {}
N 180 500 180 560 {}
N 180 560 540 560 {}
N 540 560 540 340 {}
C {ipin.sym} -100 450 0 0 {name=p2 lab=trim0}
C {opin.sym} 300 500 0 0 {name=p19 lab=en0}
C {opin.sym} 540 340 0 0 {name=p23 lab=enb0}
T {enb and en drivers: 2/0.15 and 1/0.15
for edges under 1.4 ns into 54 gates and 1 mm} 20 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MIP1 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 20 700 0 0 {name=l82 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MIN1 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 700 0 0 {name=MEP1 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 220 700 0 0 {name=l86 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MEN1 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 220 800 0 0 {name=l88 lab=vss}
N -20 700 -20 750 {}
N -20 750 -20 800 {}
N -100 750 -20 750 {}
N 20 730 20 750 {}
N 20 750 20 770 {}
N 20 750 180 750 {}
N 180 700 180 750 {}
N 180 750 180 800 {}
N 220 730 220 750 {}
N 220 750 220 770 {}
N 220 750 300 750 {}
N 300 750 300 800 {}
N 180 800 180 860 {}
N 180 860 540 860 {}
N 540 860 540 640 {}
C {ipin.sym} -100 750 0 0 {name=p3 lab=trim1}
C {opin.sym} 300 800 0 0 {name=p20 lab=en1}
C {opin.sym} 540 640 0 0 {name=p24 lab=enb1}
T {bit 1: as bit 0} 20 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MIP2 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 20 1000 0 0 {name=l103 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MIN2 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 20 1100 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=MEP2 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 220 1000 0 0 {name=l107 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=MEN2 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1130 0 0 {name=l108 lab=vss}
C {lab_pin.sym} 220 1100 0 0 {name=l109 lab=vss}
N -20 1000 -20 1050 {}
N -20 1050 -20 1100 {}
N -100 1050 -20 1050 {}
N 20 1030 20 1050 {}
N 20 1050 20 1070 {}
N 20 1050 180 1050 {}
N 180 1000 180 1050 {}
N 180 1050 180 1100 {}
N 220 1030 220 1050 {}
N 220 1050 220 1070 {}
N 220 1050 300 1050 {}
N 300 1050 300 1100 {}
N 180 1100 180 1160 {}
N 180 1160 540 1160 {}
N 540 1160 540 940 {}
C {ipin.sym} -100 1050 0 0 {name=p4 lab=trim2}
C {opin.sym} 300 1100 0 0 {name=p21 lab=en2}
C {opin.sym} 540 940 0 0 {name=p25 lab=enb2}
T {bit 2: as bit 0} 20 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MIP3 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 20 1300 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MIN3 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 20 1400 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1300 0 0 {name=MEP3 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1270 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 220 1300 0 0 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=MEN3 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1430 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 220 1400 0 0 {name=l130 lab=vss}
N -20 1300 -20 1350 {}
N -20 1350 -20 1400 {}
N -100 1350 -20 1350 {}
N 20 1330 20 1350 {}
N 20 1350 20 1370 {}
N 20 1350 180 1350 {}
N 180 1300 180 1350 {}
N 180 1350 180 1400 {}
N 220 1330 220 1350 {}
N 220 1350 220 1370 {}
N 220 1350 300 1350 {}
N 300 1350 300 1400 {}
N 180 1400 180 1460 {}
N 180 1460 540 1460 {}
N 540 1460 540 1240 {}
C {ipin.sym} -100 1350 0 0 {name=p5 lab=trim3}
C {opin.sym} 300 1400 0 0 {name=p22 lab=en3}
C {opin.sym} 540 1240 0 0 {name=p26 lab=enb3}
T {bit 3: as bit 0} 20 1480 0 0 0.15 0.15 {}
T {TEST MODE} -40 1540 0 0 0.4 0.4 {}
T {vbnt follows vbn except in test mode, when it is pulled to vss and the load termination turns off.} -40 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1650 0 0 {name=MPT L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1620 0 0 {name=l144 lab=vdd}
C {lab_pin.sym} 20 1650 0 0 {name=l145 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1750 0 0 {name=MNT L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1780 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 20 1750 0 0 {name=l147 lab=vss}
T {as the slice inverters} 40 1790 0 0 0.15 0.15 {}
N -20 1650 -20 1700 {}
N -20 1700 -20 1750 {}
N -100 1700 -20 1700 {}
N 20 1680 20 1700 {}
N 20 1700 20 1720 {}
N 20 1700 100 1700 {}
C {lab_pin.sym} 100 1700 0 1 {name=l148 lab=testb}
C {ipin.sym} -100 1700 0 0 {name=p6 lab=test}
C {sky130_fd_pr/nfet_01v8.sym} 400 1650 0 0 {name=MCN L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1620 0 0 {name=l149 lab=vbn}
C {lab_pin.sym} 380 1650 0 0 {name=l150 lab=testb}
C {lab_pin.sym} 420 1650 0 0 {name=l151 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1650 0 0 {name=MCP L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1620 0 0 {name=l152 lab=vbn}
C {lab_pin.sym} 580 1650 0 0 {name=l153 lab=test}
C {lab_pin.sym} 620 1650 0 0 {name=l154 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1750 0 0 {name=MCD L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1750 0 0 {name=l155 lab=test}
C {lab_pin.sym} 820 1780 0 0 {name=l156 lab=vss}
C {lab_pin.sym} 820 1750 0 0 {name=l157 lab=vss}
T {1/0.15: vbnt drives gates only,
so the switches carry no current} 420 1790 0 0 0.15 0.15 {}
N 420 1680 420 1700 {}
N 420 1700 620 1700 {}
N 620 1700 620 1680 {}
N 620 1700 820 1700 {}
N 820 1700 820 1720 {}
N 820 1700 900 1700 {}
C {opin.sym} 900 1700 0 0 {name=p14 lab=vbnt}
T {SUPPLIES} 1700 1540 0 0 0.4 0.4 {}
C {iopin.sym} 1700 1600 0 0 {name=p0 lab=vdd}
C {iopin.sym} 1700 1640 0 0 {name=p1 lab=vss}
C {lab_pin.sym} 980 -280 0 0 {name=l235 lab=gi}
C {lab_pin.sym} 2080 -280 0 1 {name=l236 lab=gi}
C {lab_pin.sym} 3560 -270 0 1 {name=l237 lab=gbi}
T {LOOP BREAKS} 1700 1760 0 0 0.3 0.3 {}
T {The parent ties go to gi and gbo to gbi, so a testbench can break the V/R and reference loops.} 1700 1800 0 0 0.15 0.15 {}
C {opin.sym} 1760 1860 0 0 {name=p27 lab=go}
C {ipin.sym} 1700 1860 0 0 {name=p28 lab=gi}
C {opin.sym} 1760 1900 0 0 {name=p29 lab=gbo}
C {ipin.sym} 1700 1900 0 0 {name=p30 lab=gbi}
C {devices/capa.sym} 1240 -440 0 0 {name=CW3 m=1 value=40f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1240 -470 0 0 {name=l238 lab=gi}
C {lab_pin.sym} 1240 -410 0 0 {name=l239 lab=vss}
T {gi to MV3, MV4 and MBV} 1260 -450 0 0 0.15 0.15 {}
C {devices/capa.sym} 1160 60 0 0 {name=CW4 m=1 value=20f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1160 30 0 0 {name=l240 lab=vb}
C {lab_pin.sym} 1160 90 0 0 {name=l241 lab=vss}
T {vb from RV to MA1} 1180 50 0 0 0.15 0.15 {}
C {devices/capa.sym} 3440 -350 0 0 {name=CW5 m=1 value=40f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 3440 -380 0 0 {name=l242 lab=gbi}
C {lab_pin.sym} 3440 -320 0 0 {name=l243 lab=vss}
T {gbi to MG1, MG2 and MCM} 3460 -360 0 0 0.15 0.15 {}

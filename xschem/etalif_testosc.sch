v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NEGATIVE CONDUCTANCE} -100 -360 0 0 0.4 0.4 {}
T {Cross-coupled pair on node 5. Its saturation sets the amplitude near 0.25 V peak differential in the channel.} -100 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M3A L=1 W=16 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 0 0 0 {name=l1 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3B L=1 W=16 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 0 0 0 {name=l2 lab=vss}
T {16/1: deep weak inversion at
2.1 uA a side, most gm per uA} 140 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 100 0 0 {name=M1 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 100 0 0 {name=l3 lab=test}
C {lab_pin.sym} 280 100 0 0 {name=l4 lab=vss}
T {tail switch} 300 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=M2 L=4 W=3.36 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 200 0 0 {name=l5 lab=vbn}
C {lab_pin.sym} 280 230 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l7 lab=vss}
T {4.2 uA tail: 0.84 of the vbn
diode, 6 uA at Rt = 7 kohm scaled
to 10 kohm} 300 200 0 0 0.15 0.15 {}
C {devices/capa.sym} -40 -40 0 0 {name=CW1 m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} -40 -10 0 0 {name=l8 lab=vss}
C {devices/capa.sym} 480 -80 0 0 {name=CW2 m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 480 -50 0 0 {name=l9 lab=vss}
T {node 5 taps} 500 -70 0 0 0.15 0.15 {}
N 120 -30 120 -100 {}
N -100 -100 -40 -100 {}
N -40 -100 120 -100 {}
N -40 -100 -40 -70 {}
N 120 -100 300 -100 {}
N 300 -100 300 0 {}
N 300 0 380 0 {}
N 300 -100 720 -100 {}
N 720 -100 1040 -100 {}
N 420 -30 420 -140 {}
N 420 -140 40 -140 {}
N 40 -140 40 0 {}
N 40 0 80 0 {}
N 40 -140 -100 -140 {}
N 420 -140 480 -140 {}
N 480 -140 480 -110 {}
N 480 -140 1240 -140 {}
N 120 30 120 50 {}
N 120 50 280 50 {}
N 280 50 420 50 {}
N 420 50 420 30 {}
N 280 50 280 70 {}
N 280 130 280 170 {}
C {iopin.sym} -100 -100 0 1 {name=p3 lab=n5p}
C {iopin.sym} -100 -140 0 1 {name=p4 lab=n5n}
C {lab_wire.sym} 200 50 0 0 {name=w1 lab=gtail}
C {lab_wire.sym} 280 150 0 0 {name=w2 lab=gsink}
T {KICK} 640 -360 0 0 0.4 0.4 {}
T {Sinks about 1 uA from n5p alone while kick is high, so the oscillation starts from tens of mV.} 640 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M4 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 0 0 0 {name=l10 lab=vss}
T {kick switch} 740 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=M5 L=4 W=0.8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 100 0 0 {name=l11 lab=vbn}
C {lab_pin.sym} 720 130 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 720 100 0 0 {name=l13 lab=vss}
T {1 uA: 0.2 of the vbn diode} 740 100 0 0 0.15 0.15 {}
N 720 -100 720 -30 {}
N 720 30 720 70 {}
C {lab_wire.sym} 720 50 0 0 {name=w3 lab=ksink}
T {ONE-SHOT} -100 300 0 0 0.4 0.4 {}
T {kick = test and not delayed: high for about 0.2 us after test rises.} -100 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP1 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l15 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MN1 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l17 lab=vss}
T {minimum inverter} -120 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 420 0 0 {name=R1A W=0.35 L=227 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 180 420 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 520 0 0 {name=R1B W=0.35 L=227 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 180 520 0 0 {name=l19 lab=vss}
T {2 x 210 kohm with C1:
sets the 0.2 us kick} 220 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 600 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 630 0 0 {name=l20 lab=vss}
T {0.8 pF} 320 610 0 0 0.15 0.15 {}
N -100 450 -60 450 {}
N -60 450 -20 450 {}
N -20 400 -20 450 {}
N -20 450 -20 500 {}
N -60 450 -60 360 {}
N -60 360 200 360 {}
N 200 360 200 390 {}
N 20 430 20 450 {}
N 20 450 20 470 {}
N 20 450 100 450 {}
N 200 450 200 490 {}
N 200 550 200 570 {}
N 200 570 300 570 {}
C {ipin.sym} -100 450 0 0 {name=p5 lab=test}
C {lab_pin.sym} 100 450 0 1 {name=l21 lab=testb}
C {lab_wire.sym} 200 470 0 0 {name=w4 lab=rmid}
C {lab_wire.sym} 250 570 0 0 {name=w5 lab=delayed}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=MP2A L=0.5 W=1.68 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 400 0 0 {name=l22 lab=testb}
C {lab_pin.sym} 520 370 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 520 400 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 500 0 0 {name=MP2B L=0.5 W=1.68 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 500 0 0 {name=l25 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 620 0 0 {name=MN2A L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 620 0 0 {name=l26 lab=testb}
C {lab_pin.sym} 520 650 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 520 620 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 620 0 0 {name=MN2B L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 650 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 720 620 0 0 {name=l30 lab=vss}
T {NOR with L = 0.5 um: limits the crowbar
current while delayed ramps slowly} 540 680 0 0 0.15 0.15 {}
N 520 430 520 470 {}
N 520 530 520 560 {}
N 520 560 520 590 {}
N 520 560 720 560 {}
N 720 560 720 590 {}
N 720 560 800 560 {}
N 800 560 800 250 {}
N 800 250 640 250 {}
N 640 250 640 0 {}
N 640 0 680 0 {}
N 300 570 400 570 {}
N 400 570 400 500 {}
N 400 500 480 500 {}
N 400 570 400 680 {}
N 400 680 620 680 {}
N 620 680 620 620 {}
N 620 620 680 620 {}
C {lab_wire.sym} 520 450 0 0 {name=w6 lab=nor2}
C {lab_wire.sym} 800 400 0 0 {name=w7 lab=kick}
T {SQUARER} 840 -360 0 0 0.4 0.4 {}
T {NMOS pair with a PMOS source on the n5p side only, at half the tail: compare switches at zero differential input.
M13 and M14 hold pbias and compare at vdd in normal mode, and the NOR holds osc low.} 840 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 850 -40 0 0 {name=M13 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 830 -40 0 0 {name=l31 lab=test}
C {lab_pin.sym} 870 -70 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 870 -40 0 0 {name=l33 lab=vdd}
T {pull-up} 760 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 60 0 0 {name=M11 L=2 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 30 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 970 60 0 0 {name=l35 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 60 0 0 {name=M12 L=2 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 30 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 1120 60 0 0 {name=l37 lab=vdd}
T {1:1 PMOS mirror, 2.5 uA} 1050 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 60 0 0 {name=M14 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 60 0 0 {name=l38 lab=test}
C {lab_pin.sym} 1220 30 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1220 60 0 0 {name=l40 lab=vdd}
T {pull-up} 1240 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 950 220 0 0 {name=M9 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 930 220 0 0 {name=l41 lab=test}
C {lab_pin.sym} 970 220 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 950 320 0 0 {name=M10 L=4 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 930 320 0 0 {name=l43 lab=vbn}
C {lab_pin.sym} 970 350 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 970 320 0 0 {name=l45 lab=vss}
T {2.5 uA, half the comparator tail} 850 370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=M6A L=1 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 200 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=M6B L=1 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1320 200 0 0 {name=l48 lab=vss}
T {comparator pair, 4/1} 1340 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 320 0 0 {name=M7 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 320 0 0 {name=l49 lab=test}
C {lab_pin.sym} 1220 320 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 420 0 0 {name=M8 L=4 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 420 0 0 {name=l51 lab=vbn}
C {lab_pin.sym} 1220 450 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 1220 420 0 0 {name=l53 lab=vss}
T {5 uA tail, as the vbn diode} 1240 430 0 0 0.15 0.15 {}
N 870 -10 870 120 {}
N 870 120 930 120 {}
N 930 60 930 120 {}
N 930 120 970 120 {}
N 970 90 970 120 {}
N 970 120 1060 120 {}
N 1060 120 1060 60 {}
N 1060 60 1080 60 {}
N 970 120 970 190 {}
N 970 250 970 290 {}
N 1040 -100 1040 200 {}
N 1040 200 1080 200 {}
N 1240 -140 1240 200 {}
N 1240 200 1280 200 {}
N 1120 90 1120 130 {}
N 1120 130 1120 170 {}
N 1220 90 1220 130 {}
N 1120 130 1220 130 {}
N 1220 130 1360 130 {}
N 1120 230 1120 260 {}
N 1120 260 1220 260 {}
N 1220 260 1320 260 {}
N 1320 260 1320 230 {}
N 1220 260 1220 290 {}
N 1220 350 1220 390 {}
C {lab_wire.sym} 900 120 0 0 {name=w8 lab=pbias}
C {lab_wire.sym} 970 270 0 0 {name=w9 lab=psink}
C {lab_wire.sym} 1170 130 0 0 {name=w10 lab=compare}
C {lab_wire.sym} 1170 260 0 0 {name=w11 lab=ctail}
C {lab_wire.sym} 1220 370 0 0 {name=w12 lab=csink}
C {sky130_fd_pr/pfet_01v8.sym} 1450 100 0 0 {name=MP3 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 70 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 1470 100 0 0 {name=l55 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1450 200 0 0 {name=MN3 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 230 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 1470 200 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 100 0 0 {name=MP4 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1620 100 0 0 {name=l59 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MN4 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 1620 200 0 0 {name=l61 lab=vss}
T {minimum inverters} 1460 250 0 0 0.15 0.15 {}
N 1360 130 1360 150 {}
N 1360 150 1430 150 {}
N 1430 100 1430 150 {}
N 1430 150 1430 200 {}
N 1470 130 1470 150 {}
N 1470 150 1470 170 {}
N 1470 150 1580 150 {}
N 1580 100 1580 150 {}
N 1580 150 1580 200 {}
N 1620 130 1620 150 {}
N 1620 150 1620 170 {}
N 1620 150 1680 150 {}
C {lab_wire.sym} 1530 150 0 0 {name=w13 lab=compareb}
C {lab_wire.sym} 1680 150 0 0 {name=w14 lab=squared}
C {sky130_fd_pr/pfet_01v8.sym} 1750 60 0 0 {name=MP5A L=0.15 W=3.36 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1730 60 0 0 {name=l62 lab=testb}
C {lab_pin.sym} 1770 30 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1770 60 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1750 160 0 0 {name=MP5B L=0.15 W=3.36 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 160 0 0 {name=l65 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1750 280 0 0 {name=MN5A L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1730 280 0 0 {name=l66 lab=testb}
C {lab_pin.sym} 1770 310 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1770 280 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1950 280 0 0 {name=MN5B L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1970 310 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1970 280 0 0 {name=l70 lab=vss}
T {NOR sized to drive
the counter's input} 1800 340 0 0 0.15 0.15 {}
C {devices/capa.sym} 2050 280 0 0 {name=CW3 m=1 value=5f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 2050 310 0 0 {name=l71 lab=vss}
N 1770 90 1770 130 {}
N 1770 190 1770 220 {}
N 1770 220 1770 250 {}
N 1770 220 1970 220 {}
N 1970 220 1970 250 {}
N 1970 220 2050 220 {}
N 2050 220 2050 250 {}
N 1680 150 1680 160 {}
N 1680 160 1730 160 {}
N 1680 160 1680 340 {}
N 1680 340 1880 340 {}
N 1880 340 1880 280 {}
N 1880 280 1930 280 {}
C {opin.sym} 2050 220 0 0 {name=p7 lab=osc}
C {lab_wire.sym} 1770 110 0 0 {name=w15 lab=nor5}
T {PORTS AND BIAS LINE} -360 -360 0 0 0.4 0.4 {}
C {iopin.sym} -360 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -360 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -360 -220 0 0 {name=p6 lab=vbn}
C {devices/capa.sym} -300 -160 0 0 {name=CW4 m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} -300 -190 0 0 {name=l72 lab=vbn}
C {lab_pin.sym} -300 -130 0 0 {name=l73 lab=vss}
T {vbn across the cell} -280 -170 0 0 0.15 0.15 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {*params wtail=8.034 lres=20.48}
E {}
T {PORTS} -640 -760 0 0 0.3 0.3 {}
C {iopin.sym} -600 -660 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -620 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -580 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -540 0 0 {name=p4 lab=inn}
C {iopin.sym} -600 -500 0 0 {name=p5 lab=outp}
C {iopin.sym} -600 -460 0 0 {name=p6 lab=outn}
C {ipin.sym} -600 -420 0 0 {name=p7 lab=vcm}
C {ipin.sym} -600 -380 0 0 {name=p8 lab=vbn}
C {ipin.sym} -600 -180 0 0 {name=p13 lab=en0}
C {ipin.sym} -600 -140 0 0 {name=p14 lab=en1}
C {ipin.sym} -600 -100 0 0 {name=p15 lab=en2}
C {ipin.sym} -600 -60 0 0 {name=p16 lab=en3}
C {ipin.sym} -600 -20 0 0 {name=p17 lab=enb0}
C {ipin.sym} -600 20 0 0 {name=p18 lab=enb1}
C {ipin.sym} -600 60 0 0 {name=p19 lab=enb2}
C {ipin.sym} -600 100 0 0 {name=p20 lab=enb3}
C {opin.sym} 1300 420 0 0 {name=p21 lab=cmo}
C {ipin.sym} -600 140 0 0 {name=p22 lab=lg}
T {CORE, 25 UNITS} -20 -800 0 0 0.3 0.3 {}
T {One finger per unit in pair and loads, two in the common tail, so slice k is an exact copy at 2^k/25 of the core.} -20 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 -420 0 0 {name=Rload_core_p W=\{0.25*wtail\} L=7.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 -450 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -420 0 0 {name=l2 lab=vdd}
T {load degeneration, 80 mV at the tail current: as much as the X4 crest leaves at ff, 1.7 V, 85 C} -380 -470 0 0 0.15 0.15 {}
N 20 -390 20 -360 {lab=load_core_p}
N 20 -360 20 -330 {lab=load_core_p}
N 20 -360 40 -360 {lab=load_core_p}
N 40 -360 40 -300 {lab=load_core_p}
N 20 -300 40 -300 {lab=load_core_p}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=Mload_core_p L=2 W=\{27.375*wtail\} nf=25 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1.095 x the tail finger per unit: low V_DSAT, body on its source; the resistor sets the noise} -380 -330 0 0 0.15 0.15 {}
N 20 -270 20 -240 {lab=outn}
N 20 -240 20 -210 {lab=outn}
N 20 -240 60 -240 {lab=outn}
C {lab_pin.sym} 60 -240 0 1 {name=l3 lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 0 -180 0 0 {name=Min_core_p L=1 W=150 nf=25 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -180 0 0 {name=l4 lab=inp}
T {6/1 per unit, body on the tail node (isolated p-well): low V_GS keeps the tail in saturation at ss} -380 -210 0 0 0.15 0.15 {}
N 20 -180 60 -180 {lab=tail_core}
N 60 -180 60 -30 {lab=tail_core}
N 20 -150 20 -120 {lab=source_core_p}
C {lab_wire.sym} 20 -135 0 0 {name=l5 lab=source_core_p}
C {sky130_fd_pr/res_high_po.sym} 20 -90 0 0 {name=Rdeg_core_p W=1 L=\{0.64*lres\} model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -90 0 0 {name=l6 lab=vss}
T {half of Rs, 16/25 of the per-unit length} -380 -100 0 0 0.15 0.15 {}
N 20 -60 20 -30 {lab=tail_core}
N 20 -30 60 -30 {lab=tail_core}
N 60 -30 120 -30 {lab=tail_core}
N 120 -30 220 -30 {lab=tail_core}
N 220 -30 260 -30 {lab=tail_core}
N 120 -30 120 0 {lab=tail_core}
C {sky130_fd_pr/nfet_01v8.sym} 100 30 0 0 {name=Mtail_core L=2 W=\{50*wtail\} nf=50 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 30 0 0 {name=l7 lab=vtail}
C {lab_pin.sym} 120 60 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 120 30 0 1 {name=l9 lab=vss}
T {common tail, two L=2 fingers per unit at the vtail density: its noise is common mode, so it runs near weak inversion for headroom} -380 40 0 0 0.15 0.15 {}
T {TAIL LINE} 380 -20 0 0 0.3 0.3 {}
T {A copy of the vbn current feeds a low-density diode, so the tails run at V_DSAT near 0.1 V. vbn at vss turns the line and every tail off.} 380 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=Msink_tail L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l300 lab=vbn}
C {lab_pin.sym} 420 230 0 1 {name=l301 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l302 lab=vss}
T {1:1 copy of the reference diode} 280 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=Mdiode_tail_p L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l303 lab=vdd}
C {lab_pin.sym} 420 100 0 1 {name=l304 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 540 100 0 0 {name=Mmirror_tail_p L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 70 0 1 {name=l305 lab=vdd}
C {lab_pin.sym} 560 100 0 1 {name=l306 lab=vdd}
T {1:1 fold into the vtail diode} 480 40 0 0 0.15 0.15 {}
N 420 130 420 150 {lab=tail_fold}
N 420 150 420 170 {lab=tail_fold}
N 380 100 380 150 {lab=tail_fold}
N 380 150 420 150 {lab=tail_fold}
N 420 150 520 150 {lab=tail_fold}
N 520 100 520 150 {lab=tail_fold}
C {sky130_fd_pr/nfet_01v8.sym} 620 200 0 0 {name=Mdiode_tail L=2 W=18.8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 230 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 640 200 0 1 {name=l308 lab=vss}
T {W/L 9.4 times the reference's: sets the tails' density, trimmed with the termination's wtail of 8.034} 560 250 0 0 0.15 0.15 {}
N 560 130 560 150 {lab=vtail}
N 560 150 600 150 {lab=vtail}
N 600 150 640 150 {lab=vtail}
N 640 150 640 170 {lab=vtail}
N 600 150 600 200 {lab=vtail}
C {lab_pin.sym} 560 150 0 0 {name=l309 lab=vtail}
T {TAIL OFF} 150 235 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 280 0 0 {name=Mpull_off L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 250 0 1 {name=l400 lab=vdd}
C {lab_pin.sym} 320 280 0 1 {name=l401 lab=vdd}
C {lab_pin.sym} 280 280 0 0 {name=l402 lab=vss}
T {about 0.3 uA, well under the sense device, so tail_off stays low while vbn is up} 150 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 370 0 0 {name=Msense_off L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l403 lab=vbn}
C {lab_pin.sym} 320 370 0 1 {name=l404 lab=vss}
C {lab_pin.sym} 320 400 0 1 {name=l405 lab=vss}
T {a quarter of the reference, 1.25 uA at tt} 150 395 0 0 0.15 0.15 {}
N 320 310 320 330 {lab=tail_off}
N 320 330 320 340 {lab=tail_off}
N 320 330 460 330 {lab=tail_off}
C {lab_wire.sym} 400 330 0 0 {name=l409 lab=tail_off}
C {sky130_fd_pr/nfet_01v8.sym} 480 330 0 0 {name=Mclamp_off L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 300 0 1 {name=l406 lab=vtail}
C {lab_pin.sym} 500 330 0 1 {name=l407 lab=vss}
C {lab_pin.sym} 500 360 0 1 {name=l408 lab=vss}
T {Pulls vtail down within tens of ns once vbn falls (test mode on the termination). Without it the tails starved slowly through the diode and kept about 13 uS of conductance on node 5 for several us.} 530 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 220 -420 0 0 {name=Rload_core_n W=\{0.25*wtail\} L=7.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 -450 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 200 -420 0 0 {name=l11 lab=vdd}
N 220 -390 220 -360 {lab=load_core_n}
N 220 -360 220 -330 {lab=load_core_n}
N 220 -360 240 -360 {lab=load_core_n}
N 240 -360 240 -300 {lab=load_core_n}
N 220 -300 240 -300 {lab=load_core_n}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=Mload_core_n L=2 W=\{27.375*wtail\} nf=25 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 220 -270 220 -240 {lab=outp}
N 220 -240 220 -210 {lab=outp}
N 220 -240 260 -240 {lab=outp}
C {lab_pin.sym} 260 -240 0 1 {name=l12 lab=outp}
C {sky130_fd_pr/nfet_01v8.sym} 200 -180 0 0 {name=Min_core_n L=1 W=150 nf=25 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -180 0 0 {name=l13 lab=inn}
N 220 -180 260 -180 {lab=tail_core}
N 260 -180 260 -30 {lab=tail_core}
N 220 -150 220 -120 {lab=source_core_n}
C {lab_wire.sym} 220 -135 0 0 {name=l14 lab=source_core_n}
C {sky130_fd_pr/res_high_po.sym} 220 -90 0 0 {name=Rdeg_core_n W=1 L=\{0.64*lres\} model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -90 0 0 {name=l15 lab=vss}
N 220 -60 220 -30 {lab=tail_core}
N -20 -300 -20 -500 {lab=lg}
N -20 -500 80 -500 {lab=lg}
N 80 -500 180 -500 {lab=lg}
N 180 -500 180 -300 {lab=lg}
N 80 -500 80 -560 {lab=lg}
C {lab_pin.sym} 80 -560 0 0 {name=l16 lab=lg}
T {SLICE 0, 1 UNIT} 680 -800 0 0 0.3 0.3 {}
T {Copy of one core unit. Its tail and its loads sit on gate lines of their own, which take vtail and lg through transmission gates while en0 is high and are pulled to vss and vdd otherwise, so the whole slice turns off.} 680 -760 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 720 -420 0 0 {name=Rload_s1_p W=\{0.25*wtail\} L=192 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 -450 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 700 -420 0 0 {name=l18 lab=vdd}
N 720 -390 720 -360 {lab=load_s1_p}
N 720 -360 720 -330 {lab=load_s1_p}
N 720 -360 740 -360 {lab=load_s1_p}
N 740 -360 740 -300 {lab=load_s1_p}
N 720 -300 740 -300 {lab=load_s1_p}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=Mload_s1_p L=2 W=\{1.095*wtail\} nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 720 -270 720 -240 {lab=outn}
N 720 -240 720 -210 {lab=outn}
N 720 -240 760 -240 {lab=outn}
C {lab_pin.sym} 760 -240 0 1 {name=l19 lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 700 -180 0 0 {name=Min_s1_p L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -180 0 0 {name=l20 lab=inp}
N 720 -180 760 -180 {lab=tail_s1}
N 760 -180 760 -30 {lab=tail_s1}
N 720 -150 720 -120 {lab=source_s1_p}
C {sky130_fd_pr/res_high_po.sym} 720 -90 0 0 {name=Rdeg_s1_p W=1 L=\{16*lres\} model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -90 0 0 {name=l21 lab=vss}
N 720 -60 720 -30 {lab=tail_s1}
N 720 -30 760 -30 {lab=tail_s1}
N 760 -30 820 -30 {lab=tail_s1}
N 820 -30 920 -30 {lab=tail_s1}
N 920 -30 960 -30 {lab=tail_s1}
N 820 -30 820 0 {lab=tail_s1}
C {sky130_fd_pr/nfet_01v8.sym} 800 30 0 0 {name=Mtail_s1 L=2 W=\{2*wtail\} nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 780 30 780 100 {lab=tail_gate_s1}
N 760 100 780 100 {lab=tail_gate_s1}
N 780 100 860 100 {lab=tail_gate_s1}
N 860 100 960 100 {lab=tail_gate_s1}
N 760 100 760 130 {lab=tail_gate_s1}
N 860 100 860 130 {lab=tail_gate_s1}
N 960 100 960 130 {lab=tail_gate_s1}
C {sky130_fd_pr/nfet_01v8.sym} 740 160 0 0 {name=Mtail_pass_s1_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 160 0 0 {name=l310 lab=en0}
C {lab_pin.sym} 760 160 0 1 {name=l311 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 160 0 0 {name=Mtail_pass_s1_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 160 0 0 {name=l312 lab=enb0}
C {lab_pin.sym} 860 160 0 1 {name=l313 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 940 160 0 0 {name=Mtail_off_s1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 160 0 0 {name=l314 lab=enb0}
C {lab_pin.sym} 960 160 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 960 190 0 1 {name=l316 lab=vss}
N 760 190 860 190 {lab=vtail}
C {lab_pin.sym} 760 190 0 0 {name=l317 lab=vtail}
T {minimum size: the tail gate line carries no DC current; pulled to vss while the slice is off} 740 220 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 60 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 820 30 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 920 -420 0 0 {name=Rload_s1_n W=\{0.25*wtail\} L=192 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 920 -450 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 900 -420 0 0 {name=l26 lab=vdd}
N 920 -390 920 -360 {lab=load_s1_n}
N 920 -360 920 -330 {lab=load_s1_n}
N 920 -360 940 -360 {lab=load_s1_n}
N 940 -360 940 -300 {lab=load_s1_n}
N 920 -300 940 -300 {lab=load_s1_n}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=Mload_s1_n L=2 W=\{1.095*wtail\} nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 920 -270 920 -240 {lab=outp}
N 920 -240 920 -210 {lab=outp}
N 920 -240 960 -240 {lab=outp}
C {lab_pin.sym} 960 -240 0 1 {name=l27 lab=outp}
C {sky130_fd_pr/nfet_01v8.sym} 900 -180 0 0 {name=Min_s1_n L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -180 0 0 {name=l28 lab=inn}
N 920 -180 960 -180 {lab=tail_s1}
N 960 -180 960 -30 {lab=tail_s1}
N 920 -150 920 -120 {lab=source_s1_n}
C {sky130_fd_pr/res_high_po.sym} 920 -90 0 0 {name=Rdeg_s1_n W=1 L=\{16*lres\} model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -90 0 0 {name=l29 lab=vss}
N 920 -60 920 -30 {lab=tail_s1}
N 680 -300 680 -500 {lab=gate_s1}
N 680 -500 780 -500 {lab=gate_s1}
N 780 -500 880 -500 {lab=gate_s1}
N 880 -500 880 -300 {lab=gate_s1}
N 780 -500 780 -570 {lab=gate_s1}
C {sky130_fd_pr/nfet_01v8.sym} 760 -600 0 0 {name=Mpass_s1_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -600 0 0 {name=l30 lab=en0}
C {lab_pin.sym} 780 -600 0 1 {name=l31 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 860 -600 0 0 {name=Mpass_s1_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -600 0 0 {name=l32 lab=enb0}
C {lab_pin.sym} 880 -600 0 1 {name=l33 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 980 -600 0 0 {name=Mpull_s1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -600 0 0 {name=l34 lab=en0}
C {lab_pin.sym} 1000 -630 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1000 -600 0 1 {name=l36 lab=vdd}
T {minimum size: the gate line carries no DC current} 1020 -650 0 0 0.15 0.15 {}
N 780 -570 880 -570 {lab=gate_s1}
N 880 -570 1000 -570 {lab=gate_s1}
N 780 -630 880 -630 {lab=lg}
N 780 -630 780 -670 {lab=lg}
C {lab_pin.sym} 780 -670 0 0 {name=l37 lab=lg}
T {SLICE 1, 2 UNITS} 1380 -800 0 0 0.3 0.3 {}
T {Two-unit copy of the core, tail and loads switched by en1 and enb1.} 1380 -760 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1420 -420 0 0 {name=Rload_s2_p W=\{0.25*wtail\} L=96 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1420 -450 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1400 -420 0 0 {name=l39 lab=vdd}
N 1420 -390 1420 -360 {lab=load_s2_p}
N 1420 -360 1420 -330 {lab=load_s2_p}
N 1420 -360 1440 -360 {lab=load_s2_p}
N 1440 -360 1440 -300 {lab=load_s2_p}
N 1420 -300 1440 -300 {lab=load_s2_p}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=Mload_s2_p L=2 W=\{2.19*wtail\} nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1420 -270 1420 -240 {lab=outn}
N 1420 -240 1420 -210 {lab=outn}
N 1420 -240 1460 -240 {lab=outn}
C {lab_pin.sym} 1460 -240 0 1 {name=l40 lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -180 0 0 {name=Min_s2_p L=1 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -180 0 0 {name=l41 lab=inp}
N 1420 -180 1460 -180 {lab=tail_s2}
N 1460 -180 1460 -30 {lab=tail_s2}
N 1420 -150 1420 -120 {lab=source_s2_p}
C {sky130_fd_pr/res_high_po.sym} 1420 -90 0 0 {name=Rdeg_s2_p W=1 L=\{8*lres\} model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -90 0 0 {name=l42 lab=vss}
N 1420 -60 1420 -30 {lab=tail_s2}
N 1420 -30 1460 -30 {lab=tail_s2}
N 1460 -30 1520 -30 {lab=tail_s2}
N 1520 -30 1620 -30 {lab=tail_s2}
N 1620 -30 1660 -30 {lab=tail_s2}
N 1520 -30 1520 0 {lab=tail_s2}
C {sky130_fd_pr/nfet_01v8.sym} 1500 30 0 0 {name=Mtail_s2 L=2 W=\{4*wtail\} nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1480 30 1480 100 {lab=tail_gate_s2}
N 1460 100 1480 100 {lab=tail_gate_s2}
N 1480 100 1560 100 {lab=tail_gate_s2}
N 1560 100 1660 100 {lab=tail_gate_s2}
N 1460 100 1460 130 {lab=tail_gate_s2}
N 1560 100 1560 130 {lab=tail_gate_s2}
N 1660 100 1660 130 {lab=tail_gate_s2}
C {sky130_fd_pr/nfet_01v8.sym} 1440 160 0 0 {name=Mtail_pass_s2_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 160 0 0 {name=l320 lab=en1}
C {lab_pin.sym} 1460 160 0 1 {name=l321 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1540 160 0 0 {name=Mtail_pass_s2_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 160 0 0 {name=l322 lab=enb1}
C {lab_pin.sym} 1560 160 0 1 {name=l323 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1640 160 0 0 {name=Mtail_off_s2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 160 0 0 {name=l324 lab=enb1}
C {lab_pin.sym} 1660 160 0 1 {name=l325 lab=vss}
C {lab_pin.sym} 1660 190 0 1 {name=l326 lab=vss}
N 1460 190 1560 190 {lab=vtail}
C {lab_pin.sym} 1460 190 0 0 {name=l327 lab=vtail}
C {lab_pin.sym} 1520 60 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1520 30 0 1 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1620 -420 0 0 {name=Rload_s2_n W=\{0.25*wtail\} L=96 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1620 -450 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1600 -420 0 0 {name=l47 lab=vdd}
N 1620 -390 1620 -360 {lab=load_s2_n}
N 1620 -360 1620 -330 {lab=load_s2_n}
N 1620 -360 1640 -360 {lab=load_s2_n}
N 1640 -360 1640 -300 {lab=load_s2_n}
N 1620 -300 1640 -300 {lab=load_s2_n}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=Mload_s2_n L=2 W=\{2.19*wtail\} nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1620 -270 1620 -240 {lab=outp}
N 1620 -240 1620 -210 {lab=outp}
N 1620 -240 1660 -240 {lab=outp}
C {lab_pin.sym} 1660 -240 0 1 {name=l48 lab=outp}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -180 0 0 {name=Min_s2_n L=1 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -180 0 0 {name=l49 lab=inn}
N 1620 -180 1660 -180 {lab=tail_s2}
N 1660 -180 1660 -30 {lab=tail_s2}
N 1620 -150 1620 -120 {lab=source_s2_n}
C {sky130_fd_pr/res_high_po.sym} 1620 -90 0 0 {name=Rdeg_s2_n W=1 L=\{8*lres\} model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -90 0 0 {name=l50 lab=vss}
N 1620 -60 1620 -30 {lab=tail_s2}
N 1380 -300 1380 -500 {lab=gate_s2}
N 1380 -500 1480 -500 {lab=gate_s2}
N 1480 -500 1580 -500 {lab=gate_s2}
N 1580 -500 1580 -300 {lab=gate_s2}
N 1480 -500 1480 -570 {lab=gate_s2}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -600 0 0 {name=Mpass_s2_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 -600 0 0 {name=l51 lab=en1}
C {lab_pin.sym} 1480 -600 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -600 0 0 {name=Mpass_s2_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 -600 0 0 {name=l53 lab=enb1}
C {lab_pin.sym} 1580 -600 0 1 {name=l54 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -600 0 0 {name=Mpull_s2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -600 0 0 {name=l55 lab=en1}
C {lab_pin.sym} 1700 -630 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 1700 -600 0 1 {name=l57 lab=vdd}
N 1480 -570 1580 -570 {lab=gate_s2}
N 1580 -570 1700 -570 {lab=gate_s2}
N 1480 -630 1580 -630 {lab=lg}
N 1480 -630 1480 -670 {lab=lg}
C {lab_pin.sym} 1480 -670 0 0 {name=l58 lab=lg}
T {SLICE 2, 4 UNITS} 2080 -800 0 0 0.3 0.3 {}
T {Four-unit copy of the core, tail and loads switched by en2 and enb2.} 2080 -760 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2120 -420 0 0 {name=Rload_s4_p W=\{0.25*wtail\} L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2120 -450 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 2100 -420 0 0 {name=l60 lab=vdd}
N 2120 -390 2120 -360 {lab=load_s4_p}
N 2120 -360 2120 -330 {lab=load_s4_p}
N 2120 -360 2140 -360 {lab=load_s4_p}
N 2140 -360 2140 -300 {lab=load_s4_p}
N 2120 -300 2140 -300 {lab=load_s4_p}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -300 0 0 {name=Mload_s4_p L=2 W=\{4.38*wtail\} nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2120 -270 2120 -240 {lab=outn}
N 2120 -240 2120 -210 {lab=outn}
N 2120 -240 2160 -240 {lab=outn}
C {lab_pin.sym} 2160 -240 0 1 {name=l61 lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -180 0 0 {name=Min_s4_p L=1 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 -180 0 0 {name=l62 lab=inp}
N 2120 -180 2160 -180 {lab=tail_s4}
N 2160 -180 2160 -30 {lab=tail_s4}
N 2120 -150 2120 -120 {lab=source_s4_p}
C {sky130_fd_pr/res_high_po.sym} 2120 -90 0 0 {name=Rdeg_s4_p W=1 L=\{4*lres\} model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -90 0 0 {name=l63 lab=vss}
N 2120 -60 2120 -30 {lab=tail_s4}
N 2120 -30 2160 -30 {lab=tail_s4}
N 2160 -30 2220 -30 {lab=tail_s4}
N 2220 -30 2320 -30 {lab=tail_s4}
N 2320 -30 2360 -30 {lab=tail_s4}
N 2220 -30 2220 0 {lab=tail_s4}
C {sky130_fd_pr/nfet_01v8.sym} 2200 30 0 0 {name=Mtail_s4 L=2 W=\{8*wtail\} nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2180 30 2180 100 {lab=tail_gate_s4}
N 2160 100 2180 100 {lab=tail_gate_s4}
N 2180 100 2260 100 {lab=tail_gate_s4}
N 2260 100 2360 100 {lab=tail_gate_s4}
N 2160 100 2160 130 {lab=tail_gate_s4}
N 2260 100 2260 130 {lab=tail_gate_s4}
N 2360 100 2360 130 {lab=tail_gate_s4}
C {sky130_fd_pr/nfet_01v8.sym} 2140 160 0 0 {name=Mtail_pass_s4_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 160 0 0 {name=l330 lab=en2}
C {lab_pin.sym} 2160 160 0 1 {name=l331 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2240 160 0 0 {name=Mtail_pass_s4_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 160 0 0 {name=l332 lab=enb2}
C {lab_pin.sym} 2260 160 0 1 {name=l333 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2340 160 0 0 {name=Mtail_off_s4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 160 0 0 {name=l334 lab=enb2}
C {lab_pin.sym} 2360 160 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 2360 190 0 1 {name=l336 lab=vss}
N 2160 190 2260 190 {lab=vtail}
C {lab_pin.sym} 2160 190 0 0 {name=l337 lab=vtail}
C {lab_pin.sym} 2220 60 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 2220 30 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2320 -420 0 0 {name=Rload_s4_n W=\{0.25*wtail\} L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2320 -450 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 2300 -420 0 0 {name=l68 lab=vdd}
N 2320 -390 2320 -360 {lab=load_s4_n}
N 2320 -360 2320 -330 {lab=load_s4_n}
N 2320 -360 2340 -360 {lab=load_s4_n}
N 2340 -360 2340 -300 {lab=load_s4_n}
N 2320 -300 2340 -300 {lab=load_s4_n}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -300 0 0 {name=Mload_s4_n L=2 W=\{4.38*wtail\} nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2320 -270 2320 -240 {lab=outp}
N 2320 -240 2320 -210 {lab=outp}
N 2320 -240 2360 -240 {lab=outp}
C {lab_pin.sym} 2360 -240 0 1 {name=l69 lab=outp}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -180 0 0 {name=Min_s4_n L=1 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 -180 0 0 {name=l70 lab=inn}
N 2320 -180 2360 -180 {lab=tail_s4}
N 2360 -180 2360 -30 {lab=tail_s4}
N 2320 -150 2320 -120 {lab=source_s4_n}
C {sky130_fd_pr/res_high_po.sym} 2320 -90 0 0 {name=Rdeg_s4_n W=1 L=\{4*lres\} model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 -90 0 0 {name=l71 lab=vss}
N 2320 -60 2320 -30 {lab=tail_s4}
N 2080 -300 2080 -500 {lab=gate_s4}
N 2080 -500 2180 -500 {lab=gate_s4}
N 2180 -500 2280 -500 {lab=gate_s4}
N 2280 -500 2280 -300 {lab=gate_s4}
N 2180 -500 2180 -570 {lab=gate_s4}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -600 0 0 {name=Mpass_s4_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 -600 0 0 {name=l72 lab=en2}
C {lab_pin.sym} 2180 -600 0 1 {name=l73 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -600 0 0 {name=Mpass_s4_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2240 -600 0 0 {name=l74 lab=enb2}
C {lab_pin.sym} 2280 -600 0 1 {name=l75 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2380 -600 0 0 {name=Mpull_s4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 -600 0 0 {name=l76 lab=en2}
C {lab_pin.sym} 2400 -630 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 2400 -600 0 1 {name=l78 lab=vdd}
N 2180 -570 2280 -570 {lab=gate_s4}
N 2280 -570 2400 -570 {lab=gate_s4}
N 2180 -630 2280 -630 {lab=lg}
N 2180 -630 2180 -670 {lab=lg}
C {lab_pin.sym} 2180 -670 0 0 {name=l79 lab=lg}
T {SLICE 3, 8 UNITS} 2780 -800 0 0 0.3 0.3 {}
T {Eight-unit copy of the core, tail and loads switched by en3 and enb3.} 2780 -760 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2820 -420 0 0 {name=Rload_s8_p W=\{0.25*wtail\} L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2820 -450 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 2800 -420 0 0 {name=l81 lab=vdd}
N 2820 -390 2820 -360 {lab=load_s8_p}
N 2820 -360 2820 -330 {lab=load_s8_p}
N 2820 -360 2840 -360 {lab=load_s8_p}
N 2840 -360 2840 -300 {lab=load_s8_p}
N 2820 -300 2840 -300 {lab=load_s8_p}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -300 0 0 {name=Mload_s8_p L=2 W=\{8.76*wtail\} nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2820 -270 2820 -240 {lab=outn}
N 2820 -240 2820 -210 {lab=outn}
N 2820 -240 2860 -240 {lab=outn}
C {lab_pin.sym} 2860 -240 0 1 {name=l82 lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -180 0 0 {name=Min_s8_p L=1 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 -180 0 0 {name=l83 lab=inp}
N 2820 -180 2860 -180 {lab=tail_s8}
N 2860 -180 2860 -30 {lab=tail_s8}
N 2820 -150 2820 -120 {lab=source_s8_p}
C {sky130_fd_pr/res_high_po.sym} 2820 -90 0 0 {name=Rdeg_s8_p W=1 L=\{2*lres\} model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 -90 0 0 {name=l84 lab=vss}
N 2820 -60 2820 -30 {lab=tail_s8}
N 2820 -30 2860 -30 {lab=tail_s8}
N 2860 -30 2920 -30 {lab=tail_s8}
N 2920 -30 3020 -30 {lab=tail_s8}
N 3020 -30 3060 -30 {lab=tail_s8}
N 2920 -30 2920 0 {lab=tail_s8}
C {sky130_fd_pr/nfet_01v8.sym} 2900 30 0 0 {name=Mtail_s8 L=2 W=\{16*wtail\} nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2880 30 2880 100 {lab=tail_gate_s8}
N 2860 100 2880 100 {lab=tail_gate_s8}
N 2880 100 2960 100 {lab=tail_gate_s8}
N 2960 100 3060 100 {lab=tail_gate_s8}
N 2860 100 2860 130 {lab=tail_gate_s8}
N 2960 100 2960 130 {lab=tail_gate_s8}
N 3060 100 3060 130 {lab=tail_gate_s8}
C {sky130_fd_pr/nfet_01v8.sym} 2840 160 0 0 {name=Mtail_pass_s8_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 160 0 0 {name=l340 lab=en3}
C {lab_pin.sym} 2860 160 0 1 {name=l341 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2940 160 0 0 {name=Mtail_pass_s8_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 160 0 0 {name=l342 lab=enb3}
C {lab_pin.sym} 2960 160 0 1 {name=l343 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3040 160 0 0 {name=Mtail_off_s8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 160 0 0 {name=l344 lab=enb3}
C {lab_pin.sym} 3060 160 0 1 {name=l345 lab=vss}
C {lab_pin.sym} 3060 190 0 1 {name=l346 lab=vss}
N 2860 190 2960 190 {lab=vtail}
C {lab_pin.sym} 2860 190 0 0 {name=l347 lab=vtail}
C {lab_pin.sym} 2920 60 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 2920 30 0 1 {name=l87 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3020 -420 0 0 {name=Rload_s8_n W=\{0.25*wtail\} L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3020 -450 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 3000 -420 0 0 {name=l89 lab=vdd}
N 3020 -390 3020 -360 {lab=load_s8_n}
N 3020 -360 3020 -330 {lab=load_s8_n}
N 3020 -360 3040 -360 {lab=load_s8_n}
N 3040 -360 3040 -300 {lab=load_s8_n}
N 3020 -300 3040 -300 {lab=load_s8_n}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -300 0 0 {name=Mload_s8_n L=2 W=\{8.76*wtail\} nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3020 -270 3020 -240 {lab=outp}
N 3020 -240 3020 -210 {lab=outp}
N 3020 -240 3060 -240 {lab=outp}
C {lab_pin.sym} 3060 -240 0 1 {name=l90 lab=outp}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -180 0 0 {name=Min_s8_n L=1 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 -180 0 0 {name=l91 lab=inn}
N 3020 -180 3060 -180 {lab=tail_s8}
N 3060 -180 3060 -30 {lab=tail_s8}
N 3020 -150 3020 -120 {lab=source_s8_n}
C {sky130_fd_pr/res_high_po.sym} 3020 -90 0 0 {name=Rdeg_s8_n W=1 L=\{2*lres\} model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 -90 0 0 {name=l92 lab=vss}
N 3020 -60 3020 -30 {lab=tail_s8}
N 2780 -300 2780 -500 {lab=gate_s8}
N 2780 -500 2880 -500 {lab=gate_s8}
N 2880 -500 2980 -500 {lab=gate_s8}
N 2980 -500 2980 -300 {lab=gate_s8}
N 2880 -500 2880 -570 {lab=gate_s8}
C {sky130_fd_pr/nfet_01v8.sym} 2860 -600 0 0 {name=Mpass_s8_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2840 -600 0 0 {name=l93 lab=en3}
C {lab_pin.sym} 2880 -600 0 1 {name=l94 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2960 -600 0 0 {name=Mpass_s8_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2940 -600 0 0 {name=l95 lab=enb3}
C {lab_pin.sym} 2980 -600 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3080 -600 0 0 {name=Mpull_s8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3060 -600 0 0 {name=l97 lab=en3}
C {lab_pin.sym} 3100 -630 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 3100 -600 0 1 {name=l99 lab=vdd}
N 2880 -570 2980 -570 {lab=gate_s8}
N 2980 -570 3100 -570 {lab=gate_s8}
N 2880 -630 2980 -630 {lab=lg}
N 2880 -630 2880 -670 {lab=lg}
C {lab_pin.sym} 2880 -670 0 0 {name=l100 lab=lg}
T {COMMON-MODE LOOP} -20 260 0 0 0.3 0.3 {}
T {Each output drives a pair degenerated by Rcm, linear over 0.3 V per side. The vcm devices carry the common-mode error into the cmo diode, a replica of the loads and their resistors at the same current density and drop.} -20 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=Msense_p L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l117 lab=outp}
C {lab_pin.sym} 20 500 0 1 {name=l118 lab=vss}
T {drain on vdd, so the output peaks cannot push it into triode} -340 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 620 0 0 {name=Mtail_sense_p L=2 W=6.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 620 0 0 {name=l119 lab=vtail}
C {lab_pin.sym} 20 650 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 20 620 0 1 {name=l121 lab=vss}
T {1.8 uA from vtail at the tails' density, so the replica current follows the tail current; width trimmed for zero common-mode error at tt} -340 640 0 0 0.15 0.15 {}
N 20 530 20 590 {lab=sense_p}
N 20 530 120 530 {lab=sense_p}
C {sky130_fd_pr/res_high_po_0p35.sym} 120 560 0 0 {name=Rcm_p L=180 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 560 0 0 {name=l122 lab=vss}
T {180 kohm: 0.3 V steers 0.7 of a 1.8 uA tail} 60 680 0 0 0.15 0.15 {}
N 120 590 220 590 {lab=reference_p}
N 220 530 220 590 {lab=reference_p}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=Mref_p L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 500 0 0 {name=l123 lab=vcm}
C {lab_pin.sym} 220 500 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 620 0 0 {name=Mtail_ref_p L=2 W=6.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 620 0 0 {name=l125 lab=vtail}
C {lab_pin.sym} 220 650 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 220 620 0 1 {name=l127 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=Msense_n L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 380 500 0 0 {name=l129 lab=outn}
C {lab_pin.sym} 420 500 0 1 {name=l130 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 620 0 0 {name=Mtail_sense_n L=2 W=6.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 620 0 0 {name=l131 lab=vtail}
C {lab_pin.sym} 420 650 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 420 620 0 1 {name=l133 lab=vss}
N 420 530 420 590 {lab=sense_n}
N 420 530 520 530 {lab=sense_n}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 560 0 0 {name=Rcm_n L=180 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 560 0 0 {name=l134 lab=vss}
N 520 590 620 590 {lab=reference_n}
N 620 530 620 590 {lab=reference_n}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=Mref_n L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 500 0 0 {name=l135 lab=vcm}
C {lab_pin.sym} 620 500 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 620 0 0 {name=Mtail_ref_n L=2 W=6.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 620 0 0 {name=l137 lab=vtail}
C {lab_pin.sym} 620 650 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 620 620 0 1 {name=l139 lab=vss}
N 220 470 220 420 {lab=error}
N 620 470 620 420 {lab=error}
N 220 420 620 420 {lab=error}
N 620 420 820 420 {lab=error}
C {sky130_fd_pr/pfet_01v8.sym} 800 360 0 0 {name=Mdiode_ref L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=l140 lab=vdd}
C {lab_pin.sym} 820 360 0 1 {name=l141 lab=vdd}
T {wide, weak inversion: keeps the vcm drains high at ss} 700 230 0 0 0.15 0.15 {}
N 820 390 820 420 {lab=error}
N 780 360 780 390 {lab=error}
N 780 390 820 390 {lab=error}
N 780 360 780 300 {lab=error}
N 780 300 980 300 {lab=error}
N 980 300 980 360 {lab=error}
C {sky130_fd_pr/pfet_01v8.sym} 1000 360 0 0 {name=Mmirror_ref L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 330 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 1020 360 0 1 {name=l143 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=Mdiode_fold L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 530 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 1020 500 0 1 {name=l145 lab=vss}
T {1:1 folds the vcm current into cmo} 900 560 0 0 0.15 0.15 {}
N 1020 390 1020 440 {lab=fold}
N 1020 440 1020 470 {lab=fold}
N 980 500 980 440 {lab=fold}
N 980 440 1020 440 {lab=fold}
N 1020 440 1180 440 {lab=fold}
N 1180 440 1180 500 {lab=fold}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=Mmirror_fold L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 530 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 1220 500 0 1 {name=l147 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1220 270 0 0 {name=Rreplica W=1 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1220 240 0 1 {name=l148 lab=vdd}
C {lab_pin.sym} 1200 270 0 0 {name=l149 lab=vdd}
N 1220 300 1220 315 {lab=replica}
N 1220 315 1220 330 {lab=replica}
N 1220 315 1260 315 {lab=replica}
N 1260 315 1260 360 {lab=replica}
N 1220 360 1260 360 {lab=replica}
C {sky130_fd_pr/pfet_01v8.sym} 1200 360 0 0 {name=Mdiode_cmo L=2 W=15.3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {load replica at the loads' current density and resistor drop, so lg sets load current = tail current at every code} 1300 240 0 0 0.15 0.15 {}
N 1220 390 1220 420 {lab=cmo}
N 1220 420 1220 470 {lab=cmo}
N 1180 360 1180 420 {lab=cmo}
N 1180 420 1220 420 {lab=cmo}
N 1220 420 1300 420 {lab=cmo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 560 0 0 {name=Ccomp_p model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 530 0 0 {name=l150 lab=outp}
C {lab_pin.sym} 1400 590 0 0 {name=l151 lab=lg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 560 0 0 {name=Ccomp_n model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 530 0 0 {name=l152 lab=outn}
C {lab_pin.sym} 1500 590 0 0 {name=l153 lab=lg}
T {0.5 pF from each output to lg splits the poles of the common-mode loop} 1360 640 0 0 0.15 0.15 {}
C {lab_wire.sym} 40 -360 0 0 {name=l200 lab=load_core_p}
C {lab_wire.sym} 240 -360 0 0 {name=l201 lab=load_core_n}
C {lab_wire.sym} -60 -150 0 0 {name=l202 lab=source_core_p}
C {lab_wire.sym} 160 -150 0 0 {name=l203 lab=source_core_n}
C {lab_wire.sym} 120 -30 0 0 {name=l204 lab=tail_core}
C {lab_wire.sym} 740 -360 0 0 {name=l205 lab=load_s1_p}
C {lab_wire.sym} 940 -360 0 0 {name=l206 lab=load_s1_n}
C {lab_wire.sym} 720 -120 0 0 {name=l207 lab=source_s1_p}
C {lab_wire.sym} 920 -120 0 0 {name=l208 lab=source_s1_n}
C {lab_wire.sym} 820 -30 0 0 {name=l209 lab=tail_s1}
C {lab_wire.sym} 780 -500 0 0 {name=l210 lab=gate_s1}
C {lab_wire.sym} 1440 -360 0 0 {name=l211 lab=load_s2_p}
C {lab_wire.sym} 1640 -360 0 0 {name=l212 lab=load_s2_n}
C {lab_wire.sym} 1420 -120 0 0 {name=l213 lab=source_s2_p}
C {lab_wire.sym} 1620 -120 0 0 {name=l214 lab=source_s2_n}
C {lab_wire.sym} 1520 -30 0 0 {name=l215 lab=tail_s2}
C {lab_wire.sym} 1480 -500 0 0 {name=l216 lab=gate_s2}
C {lab_wire.sym} 2140 -360 0 0 {name=l217 lab=load_s4_p}
C {lab_wire.sym} 2340 -360 0 0 {name=l218 lab=load_s4_n}
C {lab_wire.sym} 2120 -120 0 0 {name=l219 lab=source_s4_p}
C {lab_wire.sym} 2320 -120 0 0 {name=l220 lab=source_s4_n}
C {lab_wire.sym} 2220 -30 0 0 {name=l221 lab=tail_s4}
C {lab_wire.sym} 2180 -500 0 0 {name=l222 lab=gate_s4}
C {lab_wire.sym} 2840 -360 0 0 {name=l223 lab=load_s8_p}
C {lab_wire.sym} 3040 -360 0 0 {name=l224 lab=load_s8_n}
C {lab_wire.sym} 2820 -120 0 0 {name=l225 lab=source_s8_p}
C {lab_wire.sym} 3020 -120 0 0 {name=l226 lab=source_s8_n}
C {lab_wire.sym} 2920 -30 0 0 {name=l227 lab=tail_s8}
C {lab_wire.sym} 2880 -500 0 0 {name=l228 lab=gate_s8}
C {lab_wire.sym} 120 530 0 0 {name=l229 lab=sense_p}
C {lab_wire.sym} 520 530 0 0 {name=l230 lab=sense_n}
C {lab_wire.sym} 220 590 0 0 {name=l231 lab=reference_p}
C {lab_wire.sym} 620 590 0 0 {name=l232 lab=reference_n}
C {lab_wire.sym} 620 420 0 0 {name=l233 lab=error}
C {lab_wire.sym} 1180 440 0 0 {name=l234 lab=fold}
C {lab_wire.sym} 1260 315 0 0 {name=l235 lab=replica}
C {lab_wire.sym} 520 150 0 0 {name=l236 lab=tail_fold}
C {lab_wire.sym} 860 100 0 0 {name=l237 lab=tail_gate_s1}
C {lab_wire.sym} 1560 100 0 0 {name=l238 lab=tail_gate_s2}
C {lab_wire.sym} 2260 100 0 0 {name=l239 lab=tail_gate_s4}
C {lab_wire.sym} 2960 100 0 0 {name=l240 lab=tail_gate_s8}

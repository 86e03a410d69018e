v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -520 -500 0 0 0.4 0.4 {}
C {iopin.sym} -500 -450 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -420 0 0 {name=p2 lab=vss}
C {ipin.sym} 120 -100 0 0 {name=p3 lab=inp}
C {ipin.sym} 1280 -100 0 1 {name=p4 lab=inn}
C {opin.sym} -340 -130 0 1 {name=p5 lab=outp}
C {opin.sym} 1740 -130 0 0 {name=p6 lab=outn}
C {ipin.sym} 700 150 0 0 {name=p7 lab=vcmi}
C {ipin.sym} 2720 200 0 1 {name=p8 lab=vcm}
C {ipin.sym} 1900 300 0 0 {name=p9 lab=vbn}
C {opin.sym} 2100 100 0 1 {name=p10 lab=cmo}
C {ipin.sym} 700 -380 0 0 {name=p11 lab=cmi}
C {opin.sym} 400 -150 0 0 {name=p12 lab=fbpo}
C {ipin.sym} 60 180 0 0 {name=p13 lab=fbpi}
C {opin.sym} 1000 -150 0 1 {name=p14 lab=fbno}
C {ipin.sym} 1340 180 0 1 {name=p15 lab=fbni}

T {P HALF: OUTPUT STACK} -380 -470 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 20 -290 0 0 {name=RS5P W=2.85 L=11.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 -320 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -290 0 0 {name=l2 sig_type=std_logic lab=vss}
T {1.5 k, 0.12 V at 84 uA. The output peak at ss leaves no more room} 60 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M5P L=1 W=72 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l3 sig_type=std_logic lab=pbias}
T {8 fingers of M7, 84 uA, so M14 carries the rest of M4's 92 uA} 60 -190 0 0 0.15 0.15 {}
N 20 -260 20 -230 {lab=s5p}
N 20 -200 40 -200 {lab=s5p}
N 40 -200 40 -230 {lab=s5p}
N 40 -230 20 -230 {lab=s5p}
C {sky130_fd_pr/pfet_01v8.sym} -140 -200 0 0 {name=M14P L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 -230 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 -200 0 1 {name=l5 sig_type=std_logic lab=vdd}
T {as M10, about 10 uA when the common-mode pair is balanced} -380 -270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M4P L=4 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 0 0 1 {name=l7 sig_type=std_logic lab=vss}
T {8 of M3's 10 fingers: the output takes 0.8 of} -220 20 0 0 0.15 0.15 {}
T {the R1 current, so R1 and the follower noise drop} -220 35 0 0 0.15 0.15 {}
N 20 30 20 60 {lab=s4p}
C {lab_wire.sym} 20 60 0 1 {name=w5 lab=s4p}
C {sky130_fd_pr/res_high_po.sym} 20 90 0 0 {name=RS4P W=2.85 L=2.06 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 90 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=l67 sig_type=std_logic lab=vss}
T {0.8 of RS3P's width: same drop, so the mirror keeps one law} -320 100 0 0 0.15 0.15 {}
N 20 -170 20 -130 {lab=outp}
N 20 -130 20 -30 {lab=outp}
N 20 -130 -120 -130 {lab=outp}
N -120 -130 -120 -170 {lab=outp}
N -120 -130 -260 -130 {lab=outp}
N -260 -130 -340 -130 {lab=outp}
C {sky130_fd_pr/res_high_po.sym} -260 -100 0 0 {name=R2P W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -260 -70 0 0 {name=l8 sig_type=std_logic lab=ctap}
C {lab_pin.sym} -280 -100 0 0 {name=l9 sig_type=std_logic lab=vss}
T {5 k, half of the 10 k source termination} -250 -40 0 0 0.15 0.15 {}
C {devices/capa.sym} -340 -100 0 0 {name=CW_outp m=1 value=20f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} -340 -70 0 0 {name=l10 sig_type=std_logic lab=vss}
N -160 -200 -200 -200 {lab=cmi}
N -200 -200 -200 -380 {lab=cmi}
N -200 -380 700 -380 {lab=cmi}
N 700 -380 1600 -380 {lab=cmi}
N 1600 -380 1600 -200 {lab=cmi}
N 1600 -200 1560 -200 {lab=cmi}
C {devices/capa.sym} 700 -350 0 0 {name=CW_cmi m=1 value=20f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 700 -320 0 0 {name=l11 sig_type=std_logic lab=vss}
N -20 0 -20 180 {lab=fbpi}
N -20 180 60 180 {lab=fbpi}
N 60 180 130 180 {lab=fbpi}
N 130 180 280 180 {lab=fbpi}
N 280 180 280 0 {lab=fbpi}
C {devices/capa.sym} 130 210 0 0 {name=CW_fbpi m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 130 240 0 0 {name=l12 sig_type=std_logic lab=vss}

T {P HALF: FOLLOWER} 260 -470 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 320 -290 0 0 {name=RS2P W=2.85 L=27.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 -320 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -290 0 0 {name=l14 sig_type=std_logic lab=vss}
T {3.3 k, 0.38 V at 115 uA, for the noise of M2.} 360 -330 0 0 0.15 0.15 {}
T {fbpo's crest at ff and 1.7 V leaves no more} 360 -315 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=M2P L=1 W=99 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l15 sig_type=std_logic lab=pbias2}
T {23 x M7B: 115 uA. R1's peak is 0.68 of it at tt} 360 -210 0 0 0.15 0.15 {}
N 320 -260 320 -230 {lab=s2p}
N 320 -200 340 -200 {lab=s2p}
N 340 -200 340 -230 {lab=s2p}
N 340 -230 320 -230 {lab=s2p}
N 320 -170 320 -150 {lab=fbpo}
N 320 -150 320 -130 {lab=fbpo}
N 320 -150 400 -150 {lab=fbpo}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M1P L=1 W=640 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {weak inversion for gm, area for 1/f noise. Wider} 360 -110 0 0 0.15 0.15 {}
T {lifts xp and takes M1's margin at the crest at ff} 360 -95 0 0 0.15 0.15 {}
N 120 -100 200 -100 {lab=inp}
N 200 -100 280 -100 {lab=inp}
N 200 -100 200 -60 {lab=inp}
C {sky130_fd_pr/res_high_po.sym} 200 -30 0 0 {name=RBP W=0.35 L=99.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 180 -30 0 0 {name=l17 sig_type=std_logic lab=vss}
T {100 k input bias} 130 -10 0 0 0.15 0.15 {}
N 200 0 200 150 {lab=vcmi}
N 200 150 700 150 {lab=vcmi}
N 700 150 1200 150 {lab=vcmi}
N 1200 150 1200 0 {lab=vcmi}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M3P L=4 W=60 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 0 0 1 {name=l19 sig_type=std_logic lab=vss}
T {W/L 15 keeps fbpo high for M1 at the crest at ff.} 360 20 0 0 0.15 0.15 {}
T {L = 4 for 1/f noise} 360 35 0 0 0.15 0.15 {}
N 320 30 320 60 {lab=s3p}
C {lab_wire.sym} 320 60 0 1 {name=w3 lab=s3p}
C {sky130_fd_pr/res_high_po.sym} 320 90 0 0 {name=RS3P W=3.56 L=2.06 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 90 0 0 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 120 0 1 {name=l69 sig_type=std_logic lab=vss}
T {300 ohm, 35 mV at 115 uA, for 1/f noise. The ff margins} 360 70 0 0 0.15 0.15 {}
T {of M1 and M3 together pay about 1.2 times its drop} 360 85 0 0 0.15 0.15 {}
N 320 -70 320 -50 {lab=xp}
C {lab_wire.sym} 500 -50 0 0 {name=w1 lab=xp}
N 320 -50 320 -30 {lab=xp}
N 320 -50 500 -50 {lab=xp}
N 500 -50 700 -50 {lab=xp}
C {devices/capa.sym} 500 -20 0 0 {name=CW_xp m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 500 10 0 0 {name=l20 sig_type=std_logic lab=vss}

T {DEGENERATION} 640 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 700 -20 0 0 {name=R1 W=2.85 L=7.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 680 -20 0 0 {name=l21 sig_type=std_logic lab=vss}
T {1.04 k for 16.0 dB into R2 with the} 600 40 0 0 0.15 0.15 {}
T {follower gain of 0.82 and the 0.8 mirror} 600 55 0 0 0.15 0.15 {}
N 700 10 760 10 {lab=xn}
C {lab_wire.sym} 900 -50 0 0 {name=w2 lab=xn}
N 760 10 760 -50 {lab=xn}
N 760 -50 900 -50 {lab=xn}
N 900 -50 1080 -50 {lab=xn}
C {devices/capa.sym} 900 -20 0 0 {name=CW_xn m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 900 10 0 0 {name=l22 sig_type=std_logic lab=vss}

T {N HALF: FOLLOWER} 1000 -470 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1080 -290 0 0 {name=RS2N W=2.85 L=27.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 -320 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 -290 0 0 {name=l24 sig_type=std_logic lab=vss}
T {as RS2P} 1100 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -200 0 1 {name=M2N L=1 W=99 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -200 0 1 {name=l25 sig_type=std_logic lab=pbias2}
T {as M2P} 1140 -240 0 0 0.15 0.15 {}
N 1080 -260 1080 -230 {lab=s2n}
N 1080 -200 1060 -200 {lab=s2n}
N 1060 -200 1060 -230 {lab=s2n}
N 1060 -230 1080 -230 {lab=s2n}
N 1080 -170 1080 -150 {lab=fbno}
N 1080 -150 1080 -130 {lab=fbno}
N 1080 -150 1000 -150 {lab=fbno}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 1 {name=M1N L=1 W=640 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -100 0 0 {name=l26 sig_type=std_logic lab=vss}
T {as M1P} 1140 -140 0 0 0.15 0.15 {}
N 1280 -100 1200 -100 {lab=inn}
N 1200 -100 1120 -100 {lab=inn}
N 1200 -100 1200 -60 {lab=inn}
C {sky130_fd_pr/res_high_po.sym} 1200 -30 0 0 {name=RBN W=0.35 L=99.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1180 -30 0 0 {name=l27 sig_type=std_logic lab=vss}
T {as RBP} 1220 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 1 {name=M3N L=4 W=60 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1080 30 1080 60 {lab=s3n}
C {lab_wire.sym} 1080 60 0 0 {name=w4 lab=s3n}
C {sky130_fd_pr/res_high_po.sym} 1080 90 0 0 {name=RS3N W=3.56 L=2.06 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1060 90 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 120 0 0 {name=l70 sig_type=std_logic lab=vss}
T {as RS3P} 960 90 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 0 0 0 {name=l29 sig_type=std_logic lab=vss}
T {as M3P} 1000 40 0 0 0.15 0.15 {}
N 1080 -70 1080 -50 {lab=xn}
N 1080 -50 1080 -30 {lab=xn}
N 1120 0 1120 180 {lab=fbni}
N 1120 180 1270 180 {lab=fbni}
N 1270 180 1340 180 {lab=fbni}
N 1340 180 1420 180 {lab=fbni}
N 1420 180 1420 0 {lab=fbni}
C {devices/capa.sym} 1270 210 0 0 {name=CW_fbni m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1270 240 0 0 {name=l30 sig_type=std_logic lab=vss}

T {N HALF: OUTPUT STACK} 1320 -470 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1380 -290 0 0 {name=RS5N W=2.85 L=11.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1380 -320 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 -290 0 0 {name=l32 sig_type=std_logic lab=vss}
T {as RS5P} 1400 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 1 {name=M5N L=1 W=72 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -200 0 1 {name=l33 sig_type=std_logic lab=pbias}
T {as M5P} 1440 -240 0 0 0.15 0.15 {}
N 1380 -260 1380 -230 {lab=s5n}
N 1380 -200 1360 -200 {lab=s5n}
N 1360 -200 1360 -230 {lab=s5n}
N 1360 -230 1380 -230 {lab=s5n}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -200 0 1 {name=M14N L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -200 0 0 {name=l35 sig_type=std_logic lab=vdd}
T {as M14P} 1580 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 1 {name=M4N L=4 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1380 30 1380 60 {lab=s4n}
C {lab_wire.sym} 1380 60 0 0 {name=w6 lab=s4n}
C {sky130_fd_pr/res_high_po.sym} 1380 90 0 0 {name=RS4N W=2.85 L=2.06 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1360 90 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 120 0 0 {name=l71 sig_type=std_logic lab=vss}
T {as RS4P} 1440 90 0 0 0.15 0.15 {}
C {lab_pin.sym} 1380 0 0 0 {name=l37 sig_type=std_logic lab=vss}
T {as M4P} 1440 40 0 0 0.15 0.15 {}
N 1380 -170 1380 -130 {lab=outn}
N 1380 -130 1380 -30 {lab=outn}
N 1380 -130 1520 -130 {lab=outn}
N 1520 -130 1520 -170 {lab=outn}
N 1520 -130 1660 -130 {lab=outn}
N 1660 -130 1740 -130 {lab=outn}
C {sky130_fd_pr/res_high_po.sym} 1660 -100 0 0 {name=R2N W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1660 -70 0 0 {name=l38 sig_type=std_logic lab=ctap}
C {lab_pin.sym} 1640 -100 0 0 {name=l39 sig_type=std_logic lab=vss}
T {as R2P} 1600 -40 0 0 0.15 0.15 {}
C {devices/capa.sym} 1740 -100 0 0 {name=CW_outn m=1 value=20f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1740 -70 0 0 {name=l40 sig_type=std_logic lab=vss}

T {PBIAS LINE} 1940 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 2020 10 0 0 {name=RS7 W=1.41 L=50.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2020 -20 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 10 0 0 {name=l42 sig_type=std_logic lab=vss}
T {12 k, 8 x RS5} 2060 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 100 0 0 {name=M7 L=1 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {one finger of M5} 2060 110 0 0 0.15 0.15 {}
N 2020 40 2020 70 {lab=s7}
N 2020 100 2040 100 {lab=s7}
N 2040 100 2040 70 {lab=s7}
N 2040 70 2020 70 {lab=s7}
N 2020 130 2020 200 {lab=pbias}
N 2020 200 2020 270 {lab=pbias}
N 1980 100 1960 100 {lab=pbias}
N 1960 100 1960 200 {lab=pbias}
N 1960 200 2020 200 {lab=pbias}
N 2020 200 2080 200 {lab=pbias}
C {lab_pin.sym} 1960 100 0 0 {name=l43 sig_type=std_logic lab=pbias}
C {devices/capa.sym} 2080 230 0 0 {name=CW_pbias m=1 value=20f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 2080 260 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M6 L=4 W=8.4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 330 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 300 0 1 {name=l46 sig_type=std_logic lab=vss}
T {10.5 uA from vbn, 4 um per 5 uA} 1900 340 0 0 0.15 0.15 {}
N 1900 300 1940 300 {lab=vbn}
N 1940 300 1980 300 {lab=vbn}
N 1940 300 1940 380 {lab=vbn}
N 1940 380 2460 380 {lab=vbn}
N 2460 380 2460 300 {lab=vbn}
N 2460 300 2480 300 {lab=vbn}

T {COMMON-MODE AMPLIFIER} 2180 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2180 100 0 0 {name=M10 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2200 70 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2200 100 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {cmo diode, wide enough to keep} 2100 -20 0 0 0.15 0.15 {}
T {M11 out of triode at ss} 2100 -5 0 0 0.15 0.15 {}
N 2200 130 2200 180 {lab=cmo}
N 2240 230 2240 180 {lab=cmo}
N 2240 180 2200 180 {lab=cmo}
N 2200 180 2140 180 {lab=cmo}
N 2140 180 2140 100 {lab=cmo}
N 2140 100 2160 100 {lab=cmo}
N 2140 100 2100 100 {lab=cmo}
C {sky130_fd_pr/nfet_01v8.sym} 2260 260 0 1 {name=M11 L=1 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2240 290 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2240 260 0 0 {name=l50 sig_type=std_logic lab=vss}
T {2 x M12A} 2160 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2320 100 0 0 {name=M12A L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2340 130 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2340 100 0 1 {name=l52 sig_type=std_logic lab=vss}
T {small diode, folds the pair} 2300 140 0 0 0.15 0.15 {}
N 2420 30 2420 50 {lab=sensea}
N 2420 50 2420 170 {lab=sensea}
N 2420 50 2340 50 {lab=sensea}
N 2340 50 2340 70 {lab=sensea}
N 2340 50 2280 50 {lab=sensea}
N 2280 50 2280 100 {lab=sensea}
N 2280 100 2300 100 {lab=sensea}
N 2280 100 2280 260 {lab=sensea}
C {sky130_fd_pr/res_high_po.sym} 2420 -90 0 0 {name=RS13A W=1.41 L=50.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2420 -120 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2400 -90 0 0 {name=l54 sig_type=std_logic lab=vss}
T {as RS7} 2440 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M13A L=1 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 0 0 0 {name=l55 sig_type=std_logic lab=pbias}
T {copy of M7} 2460 10 0 0 0.15 0.15 {}
N 2420 -60 2420 -30 {lab=s13a}
N 2420 0 2440 0 {lab=s13a}
N 2440 0 2440 -30 {lab=s13a}
N 2440 -30 2420 -30 {lab=s13a}
N 2380 0 2360 0 {lab=pbias}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=M9A L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 200 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 200 0 0 {name=l57 sig_type=std_logic lab=ctap}
T {weak inversion pair} 2440 150 0 0 0.15 0.15 {}
N 2380 200 2360 200 {lab=ctap}
N 2420 230 2420 250 {lab=tail}
N 2420 250 2520 250 {lab=tail}
N 2520 250 2520 270 {lab=tail}
N 2520 250 2620 250 {lab=tail}
N 2620 250 2620 230 {lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 2500 300 0 0 {name=M8 L=4 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 330 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 300 0 1 {name=l59 sig_type=std_logic lab=vss}
T {10 uA tail from vbn} 2540 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 200 0 1 {name=M9B L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 200 0 0 {name=l60 sig_type=std_logic lab=vss}
T {as M9A} 2680 220 0 0 0.15 0.15 {}
N 2660 200 2720 200 {lab=vcm}
C {sky130_fd_pr/res_high_po.sym} 2620 -90 0 0 {name=RS13B W=1.41 L=50.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2620 -120 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2600 -90 0 0 {name=l62 sig_type=std_logic lab=vss}
T {as RS7} 2640 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 0 0 1 {name=M13B L=1 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 0 0 1 {name=l63 sig_type=std_logic lab=pbias}
T {copy of M7} 2690 20 0 0 0.15 0.15 {}
N 2620 -60 2620 -30 {lab=s13b}
N 2620 0 2600 0 {lab=s13b}
N 2600 0 2600 -30 {lab=s13b}
N 2600 -30 2620 -30 {lab=s13b}
N 2660 0 2680 0 {lab=pbias}
N 2620 30 2620 50 {lab=senseb}
N 2620 50 2620 170 {lab=senseb}
N 2620 50 2700 50 {lab=senseb}
N 2700 50 2700 70 {lab=senseb}
N 2700 50 2760 50 {lab=senseb}
N 2760 50 2760 100 {lab=senseb}
N 2760 100 2740 100 {lab=senseb}
C {sky130_fd_pr/nfet_01v8.sym} 2720 100 0 1 {name=M12B L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2700 130 0 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2700 100 0 0 {name=l65 sig_type=std_logic lab=vss}
T {as M12A} 2720 140 0 0 0.15 0.15 {}
C {lab_wire.sym} 40 -230 0 0 {name=w7 lab=s5p}
C {lab_wire.sym} 340 -230 0 0 {name=w8 lab=s2p}
C {lab_wire.sym} 1060 -230 0 0 {name=w9 lab=s2n}
C {lab_wire.sym} 1360 -230 0 0 {name=w10 lab=s5n}
C {lab_wire.sym} 2040 70 0 0 {name=w11 lab=s7}
C {lab_wire.sym} 2440 -30 0 0 {name=w12 lab=s13a}
C {lab_wire.sym} 2600 -30 0 0 {name=w13 lab=s13b}
C {lab_wire.sym} 2340 50 0 0 {name=w14 lab=sensea}
C {lab_wire.sym} 2700 50 0 0 {name=w15 lab=senseb}
C {lab_wire.sym} 2520 250 0 0 {name=w16 lab=tail}
T {PBIAS2 LINE} 1940 440 0 0 0.3 0.3 {}
T {M2 has its own line so that RS2 can drop 0.38 V. A regular pfet here would leave pbias2 near 0.14 V at ss and M6B in triode, so the diode and M2 are low-threshold devices.} 1940 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2020 570 0 0 {name=RS7B W=0.69 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2020 540 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 570 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l74 sig_type=std_logic lab=s7b}
T {80 k, 23 x RS2} 2060 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 660 0 0 {name=M7B L=1 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 630 0 1 {name=l75 sig_type=std_logic lab=s7b}
C {lab_pin.sym} 2020 660 0 1 {name=l76 sig_type=std_logic lab=s7b}
C {lab_pin.sym} 1980 660 0 0 {name=l77 sig_type=std_logic lab=pbias2}
C {lab_pin.sym} 2020 690 0 1 {name=l78 sig_type=std_logic lab=pbias2}
T {half a finger of M2} 2060 670 0 0 0.15 0.15 {}
C {devices/capa.sym} 2160 720 0 0 {name=CW_pbias2 m=1 value=20f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 2160 690 0 0 {name=l79 sig_type=std_logic lab=pbias2}
C {lab_pin.sym} 2160 750 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 770 0 0 {name=M6B L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 740 0 1 {name=l81 sig_type=std_logic lab=pbias2}
C {lab_pin.sym} 1980 770 0 0 {name=l82 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2020 770 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 800 0 1 {name=l84 sig_type=std_logic lab=vss}
T {5 uA, a copy of the reference diode} 1900 810 0 0 0.15 0.15 {}

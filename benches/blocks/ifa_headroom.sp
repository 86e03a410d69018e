* etalif_ifa smallest V_DS - V_DSAT of each stack at the operating point
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param supply=1.8
.include ../../build/netlist/etalif_ifa.spice

* SUPPLY AND BIAS
Vdd vdd 0 {supply}
Vcm vcm 0 1.2
Vcmi vcmi 0 1.1
Iref 0 vbn 5u
XMref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1

* SOURCE AND LOAD
Vemf ep en 0
Rsp ep inp 200
Rsn en inn 200
Rladder outp outn 7k
Cgmp outp 0 0.5p
Cgmn outn 0 0.5p

X1 vdd 0 inp inn outp outn vcmi vcm vbn cm cm fbp fbp fbn fbn etalif_ifa

.control
op
echo "RESULT vout_cm_v $&v(x1.ctap)"
echo "RESULT vx_v $&v(x1.xp)"

let margin_m2p = abs(@m.x1.xm2p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xm2p.msky130_fd_pr__pfet_01v8[vdsat])
let margin_m1p = abs(@m.x1.xm1p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm1p.msky130_fd_pr__nfet_01v8[vdsat])
let margin_m3p = abs(@m.x1.xm3p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm3p.msky130_fd_pr__nfet_01v8[vdsat])
compose follower values $&margin_m2p $&margin_m1p $&margin_m3p
let follower_min = vecmin(follower)
echo "RESULT headroom_follower_v $&follower_min"

let margin_m5p = abs(@m.x1.xm5p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xm5p.msky130_fd_pr__pfet_01v8[vdsat])
let margin_m14p = abs(@m.x1.xm14p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xm14p.msky130_fd_pr__pfet_01v8[vdsat])
let margin_m4p = abs(@m.x1.xm4p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm4p.msky130_fd_pr__nfet_01v8[vdsat])
compose output values $&margin_m5p $&margin_m14p $&margin_m4p
let output_min = vecmin(output)
echo "RESULT headroom_output_v $&output_min"

let margin_m13a = abs(@m.x1.xm13a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xm13a.msky130_fd_pr__pfet_01v8[vdsat])
let margin_m13b = abs(@m.x1.xm13b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xm13b.msky130_fd_pr__pfet_01v8[vdsat])
let margin_m9a = abs(@m.x1.xm9a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm9a.msky130_fd_pr__nfet_01v8[vdsat])
let margin_m9b = abs(@m.x1.xm9b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm9b.msky130_fd_pr__nfet_01v8[vdsat])
let margin_m8 = abs(@m.x1.xm8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm8.msky130_fd_pr__nfet_01v8[vdsat])
let margin_m12a = abs(@m.x1.xm12a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm12a.msky130_fd_pr__nfet_01v8[vdsat])
let margin_m12b = abs(@m.x1.xm12b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm12b.msky130_fd_pr__nfet_01v8[vdsat])
compose cm_amplifier values $&margin_m13a $&margin_m13b $&margin_m9a $&margin_m9b $&margin_m8 $&margin_m12a $&margin_m12b
let cm_amplifier_min = vecmin(cm_amplifier)
echo "RESULT headroom_cm_amplifier_v $&cm_amplifier_min"

let margin_m10 = abs(@m.x1.xm10.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xm10.msky130_fd_pr__pfet_01v8[vdsat])
let margin_m11 = abs(@m.x1.xm11.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm11.msky130_fd_pr__nfet_01v8[vdsat])
compose cm_mirror values $&margin_m10 $&margin_m11
let cm_mirror_min = vecmin(cm_mirror)
echo "RESULT headroom_cm_mirror_v $&cm_mirror_min"

let margin_m7 = abs(@m.x1.xm7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xm7.msky130_fd_pr__pfet_01v8[vdsat])
let margin_m6 = abs(@m.x1.xm6.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm6.msky130_fd_pr__nfet_01v8[vdsat])
compose pbias values $&margin_m7 $&margin_m6
let pbias_min = vecmin(pbias)
echo "RESULT headroom_pbias_v $&pbias_min"
.endc
.end

* etalif_ifa smallest V_DS - V_DSAT of each group at the input's two-tone peaks
.include corner.spice
.include build/netlist/etalif_ifa.spice
.include build/netlist/etalif_bias.spice

* SUPPLY AND BIAS
* the bias block at code 7 with test low, its reference loaded by this cell alone
Vdd vdd 0 {vdd}
Xbias vdd 0 vdd vdd vdd 0 0 vcm vcmi vbn vbnt en0 en1 en2 en3 enb0 enb1 enb2 enb3 bg bg bgb bgb etalif_bias

* SOURCE AND LOAD
* 0.1 V at the input is the two-tone peak. The 11 kohm load (10 kohm in the ladder) lifts the output
* peak to about 0.33 V differential, above node 1's 0.323 V at ff.
Vemf ep en dc 0
Rsp ep inp 200
Rsn en inn 200
Rladder outp outn 11k
Cgmp outp 0 0.5p
Cgmn outn 0 0.5p

X1 vdd 0 inp inn outp outn vcmi vcm vbn cm cm fbp fbp fbn fbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 etalif_ifa

.control
* the p half at both peaks covers the n half by symmetry
let follower_min = 10
let output_min = 10
let cm_amplifier_min = 10
let pbias_min = 10
let m1p_min = 10
let m3p_min = 10
let out_peak_v = 0

foreach vin -0.1 0 0.1
  alter vemf dc = $vin
  op
  let out_peak_v = max(out_peak_v, abs(v(outp) - v(outn)))
  let margin_m1p = abs(@m.x1.xm1p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm1p.msky130_fd_pr__nfet_01v8[vdsat])
  let margin_m3p = abs(@m.x1.xm3p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm3p.msky130_fd_pr__nfet_01v8[vdsat])
  let margin_m4p = abs(@m.x1.xm4p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm4p.msky130_fd_pr__nfet_01v8[vdsat])
  let margin_m6 = abs(@m.x1.xm6.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm6.msky130_fd_pr__nfet_01v8[vdsat])
  let margin_m8 = abs(@m.x1.xm8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm8.msky130_fd_pr__nfet_01v8[vdsat])
  let margin_m9a = abs(@m.x1.xm9a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm9a.msky130_fd_pr__nfet_01v8[vdsat])
  let margin_m9b = abs(@m.x1.xm9b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm9b.msky130_fd_pr__nfet_01v8[vdsat])
  let margin_m11 = abs(@m.x1.xm11.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm11.msky130_fd_pr__nfet_01v8[vdsat])
  let margin_m12a = abs(@m.x1.xm12a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm12a.msky130_fd_pr__nfet_01v8[vdsat])
  let margin_m12b = abs(@m.x1.xm12b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm12b.msky130_fd_pr__nfet_01v8[vdsat])
  let margin_m2p = abs(@m.x1.xm2p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xm2p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin_m5p = abs(@m.x1.xm5p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xm5p.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_m14p = abs(@m.x1.xm14p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xm14p.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_m7 = abs(@m.x1.xm7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xm7.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_m6b = abs(@m.x1.xm6b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xm6b.msky130_fd_pr__nfet_01v8[vdsat])
  let margin_m7b = abs(@m.x1.xm7b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xm7b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin_m10 = abs(@m.x1.xm10.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xm10.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_m13a = abs(@m.x1.xm13a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xm13a.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_m13b = abs(@m.x1.xm13b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xm13b.msky130_fd_pr__pfet_01v8[vdsat])
  let follower_min = min(min(min(follower_min, margin_m1p), margin_m2p), margin_m3p)
  let output_min = min(min(min(output_min, margin_m4p), margin_m5p), margin_m14p)
  let cm_amplifier_min = min(min(min(min(min(min(min(min(min(cm_amplifier_min, margin_m8), margin_m9a), margin_m9b), margin_m12a), margin_m12b), margin_m13a), margin_m13b), margin_m10), margin_m11)
  let pbias_min = min(min(min(min(pbias_min, margin_m6), margin_m7), margin_m6b), margin_m7b)
  let m1p_min = min(m1p_min, margin_m1p)
  let m3p_min = min(m3p_min, margin_m3p)
end

let reference_ua = @m.xbias.xmref.msky130_fd_pr__nfet_01v8[id] * 1e6
echo "reference_ua = $&reference_ua"
if reference_ua < 3.5 or reference_ua > 6.5
  echo "Error: bias reference current $&reference_ua uA, expected near 5 uA"
end

echo "headroom_follower_v = $&follower_min"
echo "headroom_output_v = $&output_min"
echo "headroom_cm_amplifier_v = $&cm_amplifier_min"
echo "headroom_pbias_v = $&pbias_min"
echo "headroom_m1_v = $&m1p_min"
echo "headroom_m3_v = $&m3p_min"
echo "out_peak_v = $&out_peak_v"
.endc
.end

* etalif_ifa input-referred noise at 1 MHz from the source EMF
.include corner.spice
.include build/netlist/etalif_ifa.spice
.include build/netlist/etalif_bias.spice

* SUPPLY AND BIAS
* the bias block at code 7 with test low, its reference loaded by this cell alone
Vdd vdd 0 {vdd}
Xbias vdd 0 vdd vdd vdd 0 0 vcm vcmi vbn vbnt en0 en1 en2 en3 enb0 enb1 enb2 enb3 bg bg bgb bgb etalif_bias

* SOURCE AND LOAD
Vemf ep en dc 0 ac 1
Rsp ep inp 200 noisy=0
Rsn en inn 200 noisy=0
Cloadp outp 0 0.3p
Cloadn outn 0 0.3p

X1 vdd 0 inp inn outp outn vcmi vcm vbn cm cm fbp fbp fbn fbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 etalif_ifa

.control
* KLU gives wrong .noise results here
option sparse
op
let reference_ua = @m.xbias.xmref.msky130_fd_pr__nfet_01v8[id] * 1e6
echo "reference_ua = $&reference_ua"
if reference_ua < 3.5 or reference_ua > 6.5
  echo "Error: bias reference current $&reference_ua uA, expected near 5 uA"
end

ac lin 1 1e6 1e6
let gain_sq = mag(v(outp) - v(outn))^2

* one summary point, so the log lists every device's output noise at 1 MHz
noise v(outp, outn) vemf lin 1 1e6 1e6 1
setplot noise1
let noise_1mhz_nv = inoise_spectrum * 1e9
echo "noise_1mhz_nv = $&noise_1mhz_nv"

* INPUT-REFERRED PARTS
* every device of the cell in nV/rtHz at 1 MHz, each resistor over its body and head
let scale = 1e9 / sqrt(ac1.gain_sq)
let noise_m1p_nv = onoise.m.x1.xm1p.msky130_fd_pr__nfet_01v8 * scale
let noise_m1n_nv = onoise.m.x1.xm1n.msky130_fd_pr__nfet_01v8 * scale
let noise_m2p_nv = onoise.m.x1.xm2p.msky130_fd_pr__pfet_01v8_lvt * scale
let noise_m2n_nv = onoise.m.x1.xm2n.msky130_fd_pr__pfet_01v8_lvt * scale
let noise_m3p_nv = onoise.m.x1.xm3p.msky130_fd_pr__nfet_01v8 * scale
let noise_m3n_nv = onoise.m.x1.xm3n.msky130_fd_pr__nfet_01v8 * scale
let noise_m4p_nv = onoise.m.x1.xm4p.msky130_fd_pr__nfet_01v8 * scale
let noise_m4n_nv = onoise.m.x1.xm4n.msky130_fd_pr__nfet_01v8 * scale
let noise_m5p_nv = onoise.m.x1.xm5p.msky130_fd_pr__pfet_01v8 * scale
let noise_m5n_nv = onoise.m.x1.xm5n.msky130_fd_pr__pfet_01v8 * scale
let noise_m14p_nv = onoise.m.x1.xm14p.msky130_fd_pr__pfet_01v8 * scale
let noise_m14n_nv = onoise.m.x1.xm14n.msky130_fd_pr__pfet_01v8 * scale
let noise_m6_nv = onoise.m.x1.xm6.msky130_fd_pr__nfet_01v8 * scale
let noise_m7_nv = onoise.m.x1.xm7.msky130_fd_pr__pfet_01v8 * scale
let noise_m6b_nv = onoise.m.x1.xm6b.msky130_fd_pr__nfet_01v8 * scale
let noise_m7b_nv = onoise.m.x1.xm7b.msky130_fd_pr__pfet_01v8_lvt * scale
let noise_m8_nv = onoise.m.x1.xm8.msky130_fd_pr__nfet_01v8 * scale
let noise_m9a_nv = onoise.m.x1.xm9a.msky130_fd_pr__nfet_01v8 * scale
let noise_m9b_nv = onoise.m.x1.xm9b.msky130_fd_pr__nfet_01v8 * scale
let noise_m10_nv = onoise.m.x1.xm10.msky130_fd_pr__pfet_01v8 * scale
let noise_m11_nv = onoise.m.x1.xm11.msky130_fd_pr__nfet_01v8 * scale
let noise_m12a_nv = onoise.m.x1.xm12a.msky130_fd_pr__nfet_01v8 * scale
let noise_m12b_nv = onoise.m.x1.xm12b.msky130_fd_pr__nfet_01v8 * scale
let noise_m13a_nv = onoise.m.x1.xm13a.msky130_fd_pr__pfet_01v8 * scale
let noise_m13b_nv = onoise.m.x1.xm13b.msky130_fd_pr__pfet_01v8 * scale
let noise_r1_nv = sqrt(onoise_r.x1.xr1.rbody^2 + onoise_r.x1.xr1.rhead^2) * scale
let noise_rs2p_nv = sqrt(onoise_r.x1.xrs2p.rbody^2 + onoise_r.x1.xrs2p.rhead^2) * scale
let noise_rs2n_nv = sqrt(onoise_r.x1.xrs2n.rbody^2 + onoise_r.x1.xrs2n.rhead^2) * scale
let noise_rs3p_nv = sqrt(onoise_r.x1.xrs3p.rbody^2 + onoise_r.x1.xrs3p.rhead^2) * scale
let noise_rs3n_nv = sqrt(onoise_r.x1.xrs3n.rbody^2 + onoise_r.x1.xrs3n.rhead^2) * scale
let noise_rs4p_nv = sqrt(onoise_r.x1.xrs4p.rbody^2 + onoise_r.x1.xrs4p.rhead^2) * scale
let noise_rs4n_nv = sqrt(onoise_r.x1.xrs4n.rbody^2 + onoise_r.x1.xrs4n.rhead^2) * scale
let noise_rs5p_nv = sqrt(onoise_r.x1.xrs5p.rbody^2 + onoise_r.x1.xrs5p.rhead^2) * scale
let noise_rs5n_nv = sqrt(onoise_r.x1.xrs5n.rbody^2 + onoise_r.x1.xrs5n.rhead^2) * scale
let noise_r2p_nv = sqrt(onoise_r.x1.xr2p.rbody^2 + onoise_r.x1.xr2p.rhead^2) * scale
let noise_r2n_nv = sqrt(onoise_r.x1.xr2n.rbody^2 + onoise_r.x1.xr2n.rhead^2) * scale
let noise_rbp_nv = sqrt(onoise_r.x1.xrbp.rbody^2 + onoise_r.x1.xrbp.rhead^2) * scale
let noise_rbn_nv = sqrt(onoise_r.x1.xrbn.rbody^2 + onoise_r.x1.xrbn.rhead^2) * scale
let noise_rs7_nv = sqrt(onoise_r.x1.xrs7.rbody^2 + onoise_r.x1.xrs7.rhead^2) * scale
let noise_rs7b_nv = sqrt(onoise_r.x1.xrs7b.rbody^2 + onoise_r.x1.xrs7b.rhead^2) * scale
let noise_rs13a_nv = sqrt(onoise_r.x1.xrs13a.rbody^2 + onoise_r.x1.xrs13a.rhead^2) * scale
let noise_rs13b_nv = sqrt(onoise_r.x1.xrs13b.rbody^2 + onoise_r.x1.xrs13b.rhead^2) * scale
echo "noise_m1p_nv = $&noise_m1p_nv"
echo "noise_m1n_nv = $&noise_m1n_nv"
echo "noise_m2p_nv = $&noise_m2p_nv"
echo "noise_m2n_nv = $&noise_m2n_nv"
echo "noise_m3p_nv = $&noise_m3p_nv"
echo "noise_m3n_nv = $&noise_m3n_nv"
echo "noise_m4p_nv = $&noise_m4p_nv"
echo "noise_m4n_nv = $&noise_m4n_nv"
echo "noise_m5p_nv = $&noise_m5p_nv"
echo "noise_m5n_nv = $&noise_m5n_nv"
echo "noise_m14p_nv = $&noise_m14p_nv"
echo "noise_m14n_nv = $&noise_m14n_nv"
echo "noise_m6_nv = $&noise_m6_nv"
echo "noise_m7_nv = $&noise_m7_nv"
echo "noise_m6b_nv = $&noise_m6b_nv"
echo "noise_m7b_nv = $&noise_m7b_nv"
echo "noise_m8_nv = $&noise_m8_nv"
echo "noise_m9a_nv = $&noise_m9a_nv"
echo "noise_m9b_nv = $&noise_m9b_nv"
echo "noise_m10_nv = $&noise_m10_nv"
echo "noise_m11_nv = $&noise_m11_nv"
echo "noise_m12a_nv = $&noise_m12a_nv"
echo "noise_m12b_nv = $&noise_m12b_nv"
echo "noise_m13a_nv = $&noise_m13a_nv"
echo "noise_m13b_nv = $&noise_m13b_nv"
echo "noise_r1_nv = $&noise_r1_nv"
echo "noise_rs2p_nv = $&noise_rs2p_nv"
echo "noise_rs2n_nv = $&noise_rs2n_nv"
echo "noise_rs3p_nv = $&noise_rs3p_nv"
echo "noise_rs3n_nv = $&noise_rs3n_nv"
echo "noise_rs4p_nv = $&noise_rs4p_nv"
echo "noise_rs4n_nv = $&noise_rs4n_nv"
echo "noise_rs5p_nv = $&noise_rs5p_nv"
echo "noise_rs5n_nv = $&noise_rs5n_nv"
echo "noise_r2p_nv = $&noise_r2p_nv"
echo "noise_r2n_nv = $&noise_r2n_nv"
echo "noise_rbp_nv = $&noise_rbp_nv"
echo "noise_rbn_nv = $&noise_rbn_nv"
echo "noise_rs7_nv = $&noise_rs7_nv"
echo "noise_rs7b_nv = $&noise_rs7b_nv"
echo "noise_rs13a_nv = $&noise_rs13a_nv"
echo "noise_rs13b_nv = $&noise_rs13b_nv"

* FIVE LARGEST
set parts = ( m1p m1n m2p m2n m3p m3n m4p m4n m5p m5n m14p m14n m6 m7 m8 m9a m9b m10 m11 m12a m12b m13a m13b r1 rs2p rs2n rs3p rs3n rs4p rs4n rs5p rs5n r2p r2n rbp rbn rs7 rs13a rs13b m6b m7b rs7b )
let part_nv = vector(42)
let part_nv[0] = noise_m1p_nv
let part_nv[1] = noise_m1n_nv
let part_nv[2] = noise_m2p_nv
let part_nv[3] = noise_m2n_nv
let part_nv[4] = noise_m3p_nv
let part_nv[5] = noise_m3n_nv
let part_nv[6] = noise_m4p_nv
let part_nv[7] = noise_m4n_nv
let part_nv[8] = noise_m5p_nv
let part_nv[9] = noise_m5n_nv
let part_nv[10] = noise_m14p_nv
let part_nv[11] = noise_m14n_nv
let part_nv[12] = noise_m6_nv
let part_nv[13] = noise_m7_nv
let part_nv[14] = noise_m8_nv
let part_nv[15] = noise_m9a_nv
let part_nv[16] = noise_m9b_nv
let part_nv[17] = noise_m10_nv
let part_nv[18] = noise_m11_nv
let part_nv[19] = noise_m12a_nv
let part_nv[20] = noise_m12b_nv
let part_nv[21] = noise_m13a_nv
let part_nv[22] = noise_m13b_nv
let part_nv[23] = noise_r1_nv
let part_nv[24] = noise_rs2p_nv
let part_nv[25] = noise_rs2n_nv
let part_nv[26] = noise_rs3p_nv
let part_nv[27] = noise_rs3n_nv
let part_nv[28] = noise_rs4p_nv
let part_nv[29] = noise_rs4n_nv
let part_nv[30] = noise_rs5p_nv
let part_nv[31] = noise_rs5n_nv
let part_nv[32] = noise_r2p_nv
let part_nv[33] = noise_r2n_nv
let part_nv[34] = noise_rbp_nv
let part_nv[35] = noise_rbn_nv
let part_nv[36] = noise_rs7_nv
let part_nv[37] = noise_rs13a_nv
let part_nv[38] = noise_rs13b_nv
let part_nv[39] = noise_m6b_nv
let part_nv[40] = noise_m7b_nv
let part_nv[41] = noise_rs7b_nv
let rank = 1
while rank <= 5
  let largest = maximum(part_nv)
  let index = 0
  let found = -1
  while index < length(part_nv)
    if part_nv[index] = largest and found < 0
      let found = index
    end
    let index = index + 1
  end
  let position = found + 1
  echo "noise_top{$&rank}_nv = $&largest"
  echo "noise_top{$&rank} from $parts[$&position]"
  let part_nv[found] = -1
  let rank = rank + 1
end
.endc
.end

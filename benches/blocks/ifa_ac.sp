* etalif_ifa gain, bandwidth and idle current from a 2 x 200 ohm source
.include corner.spice
.include build/netlist/etalif_ifa.spice
.include build/netlist/etalif_bias.spice

* SUPPLY AND BIAS
* the bias block at code 7 with test low, its reference loaded by this cell alone
Vdd vdd 0 {vdd}
Xbias vdd 0 vdd vdd vdd 0 0 vcm vcmi vbn vbnt en0 en1 en2 en3 enb0 enb1 enb2 enb3 bg bg bgb bgb etalif_bias

* SOURCE AND LOAD
* the source floats, so its common mode comes from the cell's own input bias
Vemf ep en dc 0 ac 1
Rsp ep inp 200
Rsn en inn 200
Cloadp outp 0 0.3p
Cloadn outn 0 0.3p

X1 vdd 0 inp inn outp outn vcmi vcm vbn cm cm fbp fbp fbn fbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 etalif_ifa

.control
op
let reference_ua = @m.xbias.xmref.msky130_fd_pr__nfet_01v8[id] * 1e6
echo "reference_ua = $&reference_ua"
if reference_ua < 3.5 or reference_ua > 6.5
  echo "Error: bias reference current $&reference_ua uA, expected near 5 uA"
end

* the cell's own current, summed over every branch to vss, so the bias block's is left out
let idle_ma = (@m.x1.xm1p.msky130_fd_pr__nfet_01v8[id] + @m.x1.xm1n.msky130_fd_pr__nfet_01v8[id] + @m.x1.xm4p.msky130_fd_pr__nfet_01v8[id] + @m.x1.xm4n.msky130_fd_pr__nfet_01v8[id] + @m.x1.xm4p_s1.msky130_fd_pr__nfet_01v8[id] + @m.x1.xm4p_s2.msky130_fd_pr__nfet_01v8[id] + @m.x1.xm4p_s4.msky130_fd_pr__nfet_01v8[id] + @m.x1.xm4p_s8.msky130_fd_pr__nfet_01v8[id] + @m.x1.xm4n_s1.msky130_fd_pr__nfet_01v8[id] + @m.x1.xm4n_s2.msky130_fd_pr__nfet_01v8[id] + @m.x1.xm4n_s4.msky130_fd_pr__nfet_01v8[id] + @m.x1.xm4n_s8.msky130_fd_pr__nfet_01v8[id] + @m.x1.xm6.msky130_fd_pr__nfet_01v8[id] + @m.x1.xm6b.msky130_fd_pr__nfet_01v8[id] + @m.x1.xm8.msky130_fd_pr__nfet_01v8[id] + @m.x1.xm11.msky130_fd_pr__nfet_01v8[id] + @m.x1.xm12a.msky130_fd_pr__nfet_01v8[id] + @m.x1.xm12b.msky130_fd_pr__nfet_01v8[id]) * 1000
let power_mw = idle_ma * v(vdd)
let vout_cm_v = (v(outp) + v(outn)) / 2
let vcmi_v = v(vcmi)
echo "idle_ma = $&idle_ma"
echo "power_mw = $&power_mw"
echo "vout_cm_v = $&vout_cm_v"
echo "vcmi_v = $&vcmi_v"

ac dec 40 100k 1G
let gain_db = db(v(outp) - v(outn))
meas ac gain_1mhz_db find gain_db at=1e6
let drop_db = gain_db - gain_1mhz_db
meas ac bw_hz when drop_db=-3 fall=1
let bw_mhz = bw_hz / 1e6
echo "bw_mhz = $&bw_mhz"
.endc
.end

* etalif_ifa two-tone intermodulation at 1.9 and 2.1 MHz, 50 mV peak per tone at the source
.include corner.spice
.include build/netlist/etalif_ifa.spice
.include build/netlist/etalif_bias.spice
.options reltol=1e-5 abstol=1e-13 vntol=1e-8

* SUPPLY AND BIAS
* the bias block at code 7 with test low, its reference loaded by this cell alone
Vdd vdd 0 {vdd}
Xbias vdd 0 vdd vdd vdd 0 0 vcm vcmi vbn vbnt en0 en1 en2 en3 enb0 enb1 enb2 enb3 bg bg bgb bgb etalif_bias

* SOURCE AND LOAD
* the ladder in its passband looks like its 10 kohm termination, with two transconductor inputs per side
Vtone1 ep mid dc 0 sin(0 50m 1.9Meg)
Vtone2 mid en dc 0 sin(0 50m 2.1Meg)
Rsp ep inp 200
Rsn en inn 200
Rladder outp outn 10k
Cgmp outp 0 0.5p
Cgmn outn 0 0.5p

X1 vdd 0 inp inn outp outn vcmi vcm vbn cm cm fbp fbp fbn fbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 etalif_ifa

.save v(outp) v(outn) v(inp) v(inn) @m.x1.xm1p.msky130_fd_pr__nfet_01v8[id] @m.x1.xm3p.msky130_fd_pr__nfet_01v8[id]

.control
op
let reference_ua = @m.xbias.xmref.msky130_fd_pr__nfet_01v8[id] * 1e6
echo "reference_ua = $&reference_ua"
if reference_ua < 3.5 or reference_ua > 6.5
  echo "Error: bias reference current $&reference_ua uA, expected near 5 uA"
end
* 10 us holds a whole number of periods of every tone and product
tran 2.5n 11.9975u 2u 2.5n
linearize v(outp) v(outn) @m.x1.xm1p.msky130_fd_pr__nfet_01v8[id] @m.x1.xm3p.msky130_fd_pr__nfet_01v8[id]
let vd = v(outp) - v(outn)

let ph = 2 * pi * 1.7e6 * time
let a17 = 2 * sqrt(mean(vd * cos(ph))^2 + mean(vd * sin(ph))^2)
let ph = 2 * pi * 1.9e6 * time
let a19 = 2 * sqrt(mean(vd * cos(ph))^2 + mean(vd * sin(ph))^2)
let ph = 2 * pi * 2.1e6 * time
let a21 = 2 * sqrt(mean(vd * cos(ph))^2 + mean(vd * sin(ph))^2)
let ph = 2 * pi * 2.3e6 * time
let a23 = 2 * sqrt(mean(vd * cos(ph))^2 + mean(vd * sin(ph))^2)

let tone = (a19 + a21) / 2
let product = a17
if a23 > a17
  let product = a23
end
let im3_dbc = 20 * log10(product / tone)
let tone_mv = tone * 1000
let out_peak_v = vecmax(abs(vd))
echo "im3_dbc = $&im3_dbc"
echo "tone_mv = $&tone_mv"
echo "out_peak_v = $&out_peak_v"

* R1 current over the follower bias, from the p half
let i1 = @m.x1.xm1p.msky130_fd_pr__nfet_01v8[id]
let ir1 = @m.x1.xm3p.msky130_fd_pr__nfet_01v8[id] - i1
let r1_peak_ratio = vecmax(abs(ir1)) / mean(i1)
echo "r1_peak_ratio = $&r1_peak_ratio"
.endc
.end

* etalif_ifa two-tone intermodulation at 1.9 and 2.1 MHz, 50 mV peak differential per tone at the source
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param supply=1.8
.include ../../build/netlist/etalif_ifa.spice
.options reltol=1e-5 abstol=1e-13 vntol=1e-8

* SUPPLY AND BIAS
Vdd vdd 0 {supply}
Vcm vcm 0 1.2
Vcmi vcmi 0 1.1
Iref 0 vbn 5u
XMref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1

* SOURCE AND LOAD
* the ladder in its passband looks like its 7 kohm termination
Vtone1 ep mid dc 0 sin(0 50m 1.9Meg)
Vtone2 mid en dc 0 sin(0 50m 2.1Meg)
Rsp ep inp 200
Rsn en inn 200
Rladder outp outn 7k
Cgmp outp 0 0.5p
Cgmn outn 0 0.5p

X1 vdd 0 inp inn outp outn vcmi vcm vbn cm cm fbp fbp fbn fbn etalif_ifa

.control
* 10 us holds a whole number of periods of every tone and product
tran 2.5n 11.9975u 2u 2.5n
linearize v(outp) v(outn)
let vd = v(outp) - v(outn)
let vmin = vecmin(v(outp))
let vmax = vecmax(v(outp))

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
let points = length(vd)
echo "RESULT points $&points"
echo "RESULT tone_mv $&tone_mv"
echo "RESULT im3_dbc $&im3_dbc"
echo "RESULT outp_min_v $&vmin"
echo "RESULT outp_max_v $&vmax"
.endc
.end

* etalif_ifa input-referred noise at 1 MHz from the source EMF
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
Vemf ep en dc 0 ac 1
Rsp ep inp 200 noisy=0
Rsn en inn 200 noisy=0
Cloadp outp 0 0.3p
Cloadn outn 0 0.3p

X1 vdd 0 inp inn outp outn vcmi vcm vbn cm cm fbp fbp fbn fbn etalif_ifa

.control
* KLU gives wrong .noise results here
option sparse
noise v(outp, outn) vemf lin 3 0.9Meg 1.1Meg
setplot noise1
let noise_1mhz_nv = inoise_spectrum[1] * 1e9
let out_1mhz_nv = onoise_spectrum[1] * 1e9
echo "RESULT noise_1mhz_nv $&noise_1mhz_nv"
echo "RESULT out_noise_1mhz_nv $&out_1mhz_nv"
.endc
.end

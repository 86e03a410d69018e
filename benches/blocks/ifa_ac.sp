* etalif_ifa gain, bandwidth and idle current from a 2 x 200 ohm source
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
* the source floats, so its common mode comes from the cell's own input bias
Vemf ep en dc 0 ac 1
Rsp ep inp 200
Rsn en inn 200
Cloadp outp 0 0.3p
Cloadn outn 0 0.3p

X1 vdd 0 inp inn outp outn vcmi vcm vbn cm cm fbp fbp fbn fbn etalif_ifa

.control
tran 10n 4u
meas tran idd_avg avg i(vdd) from=3u to=4u
meas tran vout_cm avg v(x1.ctap) from=3u to=4u
let idle_ma = -idd_avg * 1000
echo "RESULT idle_ma $&idle_ma"
echo "RESULT vout_cm_v $&vout_cm"

ac dec 40 100k 1G
let gain_db = db(v(outp) - v(outn))
meas ac gain_1mhz_db find gain_db at=1e6
let drop_db = gain_db - gain_1mhz_db
meas ac bw_hz when drop_db=-3 fall=1
let bw_mhz = bw_hz / 1e6

echo "RESULT gain_1mhz_db $&gain_1mhz_db"
echo "RESULT bw_mhz $&bw_mhz"
.endc
.end

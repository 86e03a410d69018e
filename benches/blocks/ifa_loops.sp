* etalif_ifa loop gain of the buffer loop and the common-mode loop, Middlebrook double injection
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param supply=1.8
.include ../../build/netlist/etalif_ifa.spice

* SUPPLY AND BIAS
Vdd vdd 0 {supply}
Vcm vcm 0 1.2
Vcmi vcmi 0 1.1

* ONE BENCH COPY
* node 1 carries the ladder's C1 and two transconductor inputs, and every copy has its own vbn
.subckt bench_ifa vdd vcm vcmi cmo cmi fbpo fbpi fbno fbni
Iref 0 vbn 5u
XMref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
Rsp ep inp 200
Rsn en inn 200
Vemf ep en 0
C1 outp outn 4.68p
Cgmp outp 0 0.5p
Cgmn outn 0 0.5p
X1 vdd 0 inp inn outp outn vcmi vcm vbn cmo cmi fbpo fbpi fbno fbni etalif_ifa
.ends

* BUFFER LOOP, VOLTAGE INJECTION
Xbv vdd vcm vcmi cmbv cmbv fbpov fbpiv fbnov fbniv bench_ifa
Vbvp fbpiv fbpov dc 0 ac 1
Vbvn fbniv fbnov dc 0 ac 1 180

* BUFFER LOOP, CURRENT INJECTION
Xbi vdd vcm vcmi cmbi cmbi fbpoi fbpii fbnoi fbnii bench_ifa
Vbip fbpii fbpoi dc 0
Vbin fbnii fbnoi dc 0
Ibip 0 fbpoi dc 0 ac 1
Ibin 0 fbnoi dc 0 ac 1 180

* COMMON-MODE LOOP, VOLTAGE INJECTION
Xcv vdd vcm vcmi cmov cmiv fbpcv fbpcv fbncv fbncv bench_ifa
Vcv cmiv cmov dc 0 ac 1

* COMMON-MODE LOOP, CURRENT INJECTION
Xci vdd vcm vcmi cmoi cmii fbpci fbpci fbnci fbnci bench_ifa
Vci cmii cmoi dc 0
Ici 0 cmoi dc 0 ac 1

.control
ac dec 50 10k 10G

* the return ratio T = (Tv*Ti - 1)/(Tv + Ti + 2) needs no assumption about the impedances at the break
let tv = -(v(fbpov) - v(fbnov)) / (v(fbpiv) - v(fbniv))
let ib = -(i(vbip) - i(vbin))
let ti = (2 - ib) / ib
let tbuf = (tv * ti - 1) / (tv + ti + 2)
let tbuf_db = db(tbuf)
let tbuf_ph = 180 / pi * cph(tbuf)
meas ac buf_dc_db find tbuf_db at=10e3
meas ac buf_fu when tbuf_db=0 fall=1
meas ac buf_ph find tbuf_ph at=buf_fu
let buf_pm = 180 + buf_ph
let buf_fu_mhz = buf_fu / 1e6
echo "RESULT buffer_loop_dc_db $&buf_dc_db"
echo "RESULT buffer_loop_fu_mhz $&buf_fu_mhz"
echo "RESULT buffer_loop_pm_deg $&buf_pm"

let tvc = -v(cmov) / v(cmiv)
let ibc = -i(vci)
let tic = (1 - ibc) / ibc
let tcm = (tvc * tic - 1) / (tvc + tic + 2)
let tcm_db = db(tcm)
let tcm_ph = 180 / pi * cph(tcm)
meas ac cm_dc_db find tcm_db at=10e3
meas ac cm_fu when tcm_db=0 fall=1
meas ac cm_ph find tcm_ph at=cm_fu
let cm_pm = 180 + cm_ph
let cm_fu_mhz = cm_fu / 1e6
echo "RESULT cm_loop_dc_db $&cm_dc_db"
echo "RESULT cm_loop_fu_mhz $&cm_fu_mhz"
echo "RESULT cm_loop_pm_deg $&cm_pm"
.endc
.end

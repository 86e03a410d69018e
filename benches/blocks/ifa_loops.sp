* etalif_ifa loop gain of the buffer loop and the common-mode loop, Middlebrook double injection
.include corner.spice
.include build/netlist/etalif_ifa.spice
.include build/netlist/etalif_bias.spice

* SUPPLY
Vdd vdd 0 {vdd}

* ONE BENCH COPY
* node 1 carries the ladder's C1 and two transconductor inputs, and every copy has its own bias block
* at code 7 with test low
.subckt bench_ifa vdd cmo cmi fbpo fbpi fbno fbni
Xbias vdd 0 vdd vdd vdd 0 0 vcm vcmi vbn vbnt en0 en1 en2 en3 enb0 enb1 enb2 enb3 bg bg bgb bgb etalif_bias
Rsp ep inp 200
Rsn en inn 200
Vemf ep en 0
C1 outp outn 3.28p
Cgmp outp 0 0.5p
Cgmn outn 0 0.5p
X1 vdd 0 inp inn outp outn vcmi vcm vbn cmo cmi fbpo fbpi fbno fbni en0 en1 en2 en3 enb0 enb1 enb2 enb3 etalif_ifa
.ends

* BUFFER LOOP, VOLTAGE INJECTION
Xbv vdd cmbv cmbv fbpov fbpiv fbnov fbniv bench_ifa
Vbvp fbpiv fbpov dc 0 ac 1
Vbvn fbniv fbnov dc 0 ac 1 180

* BUFFER LOOP, CURRENT INJECTION
Xbi vdd cmbi cmbi fbpoi fbpii fbnoi fbnii bench_ifa
Vbip fbpii fbpoi dc 0
Vbin fbnii fbnoi dc 0
Ibip 0 fbpoi dc 0 ac 1
Ibin 0 fbnoi dc 0 ac 1 180

* COMMON-MODE LOOP, VOLTAGE INJECTION
Xcv vdd cmov cmiv fbpcv fbpcv fbncv fbncv bench_ifa
Vcv cmiv cmov dc 0 ac 1

* COMMON-MODE LOOP, CURRENT INJECTION
Xci vdd cmoi cmii fbpci fbpci fbnci fbnci bench_ifa
Vci cmii cmoi dc 0
Ici 0 cmoi dc 0 ac 1

.control
op
let reference_ua = @m.xbv.xbias.xmref.msky130_fd_pr__nfet_01v8[id] * 1e6
echo "reference_ua = $&reference_ua"
if reference_ua < 3.5 or reference_ua > 6.5
  echo "Error: bias reference current $&reference_ua uA, expected near 5 uA"
end

ac dec 50 10k 10G

* the return ratio T = (Tv*Ti - 1)/(Tv + Ti + 2) needs no assumption about the impedances at the break
let tv = -(v(fbpov) - v(fbnov)) / (v(fbpiv) - v(fbniv))
let ib = -(i(vbip) - i(vbin))
let ti = (2 - ib) / ib
let tbuf = (tv * ti - 1) / (tv + ti + 2)
let tbuf_db = db(tbuf)
let tbuf_ph = 180 / pi * cph(tbuf)
meas ac buffer_loop_dc_db find tbuf_db at=10e3
meas ac buf_fu when tbuf_db=0 fall=1
meas ac buf_ph find tbuf_ph at=buf_fu
let buffer_loop_pm_deg = 180 + buf_ph
let buffer_loop_fu_mhz = buf_fu / 1e6
echo "buffer_loop_fu_mhz = $&buffer_loop_fu_mhz"
echo "buffer_loop_pm_deg = $&buffer_loop_pm_deg"

let tvc = -v(cmov) / v(cmiv)
let ibc = -i(vci)
let tic = (1 - ibc) / ibc
let tcm = (tvc * tic - 1) / (tvc + tic + 2)
let tcm_db = db(tcm)
let tcm_ph = 180 / pi * cph(tcm)
meas ac cm_loop_dc_db find tcm_db at=10e3
meas ac cm_fu when tcm_db=0 fall=1
meas ac cm_ph find tcm_ph at=cm_fu
let cm_loop_pm_deg = 180 + cm_ph
let cm_loop_fu_mhz = cm_fu / 1e6
echo "cm_loop_fu_mhz = $&cm_loop_fu_mhz"
echo "cm_loop_pm_deg = $&cm_loop_pm_deg"
.endc
.end

ETALIF loop stability: transconductor common-mode loop and the IF amplifier's two loops

* BIAS AT CODE 7
* Each measurement has a bias block of its own, because the injected signals reach the
* common-mode reference lines and would otherwise cross between the copies.
vsupply vdd 0 {vdd}
vtrim0 t0 0 {vdd}
vtrim1 t1 0 {vdd}
vtrim2 t2 0 {vdd}
xbias vdd 0 t0 t1 t2 0 0 vcm vcmi vbn vbnt en0 en1 en2 en3 enb0 enb1 enb2 enb3 etalif_bias

* TRANSCONDUCTOR COMMON-MODE LOOPS ON NODE 5
* L4 gm2 and the load termination share node 5. Their loops are broken together at one
* point, because a node held by the other closed loop shows no crossover of its own.
xgmx vdd 0 vcm vcm n5p n5n vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 cmo lg etalif_gm
+ wtail=8.87 lres=25.83
xgmt vdd 0 n5p n5n n5n n5p vcm vbnt en0 en1 en2 en3 enb0 enb1 enb2 enb3 cmo lg etalif_gm
+ wtail=8.034 lres=20.48
xc5a n5p n5n sky130_fd_pr__cap_mim_m3_1 w=20.53 l=20.53
xc5b n5n n5p sky130_fd_pr__cap_mim_m3_1 w=20.53 l=20.53
cload5p n5p 0 0.3p
cload5n n5n 0 0.3p
vgmbreak lg cmo dc 0 ac 1
igminject 0 lg dc 0 ac 0

* IF AMPLIFIER, ONE COPY FOR EACH INJECTION
* Node 1 carries C1 and two transconductors, about 0.5 pF per side.
.subckt ifaloaded vdd t0 t1 t2 cmo cmi fbpo fbpi fbno fbni
xbias vdd 0 t0 t1 t2 0 0 vcm vcmi vbn vbnt en0 en1 en2 en3 enb0 enb1 enb2 enb3 etalif_bias
* floating source, as the mixer: the amplifier biases its own inputs
vemf ep en 0
rsp ep inp 200
rsn en inn 200
xc1a n1p n1n sky130_fd_pr__cap_mim_m3_1 w=24.50 l=24.50
xc1b n1n n1p sky130_fd_pr__cap_mim_m3_1 w=24.50 l=24.50
cgmp n1p 0 0.5p
cgmn n1n 0 0.5p
xifa vdd 0 inp inn n1p n1n vcmi vcm vbn cmo cmi fbpo fbpi fbno fbni etalif_ifa
.ends

* buffer loop, voltage and current injection, differential
xbv vdd t0 t1 t2 cbv cbv fbpov fbpiv fbnov fbniv ifaloaded
vbvp fbpiv fbpov dc 0 ac 1
vbvn fbniv fbnov dc 0 ac 1 180
xbi vdd t0 t1 t2 cbi cbi fbpoi fbpii fbnoi fbnii ifaloaded
vbip fbpii fbpoi dc 0
vbin fbnii fbnoi dc 0
ibip 0 fbpoi dc 0 ac 1
ibin 0 fbnoi dc 0 ac 1 180

* common-mode loop, voltage and current injection
xcv vdd t0 t1 t2 cmov cmiv fpcv fpcv fncv fncv ifaloaded
vcv cmiv cmov dc 0 ac 1
xci vdd t0 t1 t2 cmoi cmii fpci fpci fnci fnci ifaloaded
vci cmii cmoi dc 0
ici 0 cmoi dc 0 ac 1

.control
ac dec 40 1k 2g
alter @vgmbreak[acmag]=0
alter @igminject[acmag]=1
ac dec 40 1k 2g

* LOOP GAINS
* The second run changes only the transconductor's injection, so the amplifier's loops read from it alone.
* The return ratio T = (Tv*Ti - 1)/(Tv + Ti + 2) needs no assumption about the impedances at the break.
let tv = -ac1.v(cmo)/ac1.v(lg)
let ti = ac2.i(vgmbreak)/(1 - ac2.i(vgmbreak))
let tgm = (tv*ti - 1)/(tv + ti + 2)
let tgm_db = db(tgm)
let tgm_ph = 180/pi*cph(tgm)
meas ac gm_unity_hz when tgm_db=0 fall=1
meas ac gm_unity_ph find tgm_ph at=gm_unity_hz

let tvb = -(v(fbpov) - v(fbnov))/(v(fbpiv) - v(fbniv))
let ib = -(i(vbip) - i(vbin))
let tib = (2 - ib)/ib
let tbuf = (tvb*tib - 1)/(tvb + tib + 2)
let tbuf_db = db(tbuf)
let tbuf_ph = 180/pi*cph(tbuf)
meas ac buf_unity_hz when tbuf_db=0 fall=1
meas ac buf_unity_ph find tbuf_ph at=buf_unity_hz

let tvc = -v(cmov)/v(cmiv)
let ic = -i(vci)
let tic = (1 - ic)/ic
let tcm = (tvc*tic - 1)/(tvc + tic + 2)
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
meas ac cm_unity_hz when tcm_db=0 fall=1
meas ac cm_unity_ph find tcm_ph at=cm_unity_hz

* REPORT
let gm_cmfb_pm_deg = 180 + gm_unity_ph
let gm_cmfb_unity_mhz = gm_unity_hz/1e6
let ifa_loop_pm_deg = 180 + buf_unity_ph
let ifa_loop_unity_mhz = buf_unity_hz/1e6
let ifa_cm_pm_deg = 180 + cm_unity_ph
let ifa_cm_unity_mhz = cm_unity_hz/1e6
print gm_cmfb_pm_deg gm_cmfb_unity_mhz ifa_loop_pm_deg ifa_loop_unity_mhz ifa_cm_pm_deg ifa_cm_unity_mhz
.endc
.end

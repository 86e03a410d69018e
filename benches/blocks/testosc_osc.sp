etalif_testosc start-up, amplitude, frequency and duty cycle on an LC resonator with the ladder's node-5 loss
.include corner.spice
.include build/netlist/etalif_testosc.spice
.include build/netlist/etalif_bias.spice
.options reltol=1e-4 method=gear

* Node 5 of the ladder at Rt = 10 kohm: C5 = 0.618/(wc Rt) differential, tuned to 3.5 MHz.
* The 100 kohm loss is the first cut's channel scaled from Rt = 7 kohm: there a 6 uA tail
* settled at 0.25 V, and 4.2 uA on this resonator does the same (Q = 7.2).
.param cres=3.28p lres=631u rres=100k
.csparam cres={cres} lres={lres} supply={vdd}

* SUPPLY AND BIAS
* The bias block at code 7 has a supply of its own, so idd is the test cells' alone.
vsupply vdd 0 {vdd}
vbias vbias 0 {vdd}
xbias vbias 0 vbias vbias vbias 0 0 vcm vcmi vbn vbnt en0 en1 en2 en3 enb0 enb1 enb2 enb3 bg bg bgb bgb etalif_bias

* RESONATOR
* Half inductors and half loss resistors to a centre at the bias block's vcm, buffered because it
* also carries the pair's DC current.
ecentre buffered 0 vcm 0 1
vcentre buffered centre 0
lp n5p centre {lres/2}
ln n5n centre {lres/2}
rp n5p centre {rres/2} noisy=0
rn n5n centre {rres/2} noisy=0
cres n5p n5n {cres}

* TEST PIN AND LOAD
vtest test 0 pwl(0 0 1u 0 1.002u {vdd})
cosc osc 0 10f

x1 vdd 0 n5p n5n test vbn osc etalif_testosc

.control
op
let reference_ua = 1e6*@m.xbias.xmref.msky130_fd_pr__nfet_01v8[id]
echo reference_ua = $&reference_ua
if reference_ua < 3.5 or reference_ua > 6.5
  echo "Error: bias reference current $&reference_ua uA, expected near 5 uA"
end
tran 1n 16u 0 2n
let vd = v(n5p) - v(n5n)
let vabs = abs(vd)
meas tran amplitude max vabs from=14u to=16u
let threshold = 0.9*amplitude
echo amplitude_v = $&amplitude
meas tran t_test when v(test)=0.9 rise=1
meas tran t_settle when vabs=threshold rise=1
let start_us = (t_settle - t_test)*1e6
echo start_us = $&start_us

let half_supply = supply/2
meas tran kick_rise when v(x1.kick)=half_supply rise=1
meas tran kick_fall when v(x1.kick)=half_supply fall=1
let kick_us = (kick_fall - kick_rise)*1e6
echo kick_us = $&kick_us
meas tran kick max vabs from=1u to=1.6u
let kick_mv = kick*1e3
echo kick_mv = $&kick_mv

meas tran t_first when v(osc)=0.9 rise=1 td=12u
meas tran t_last when v(osc)=0.9 rise=11 td=12u
let f_osc = 10/(t_last - t_first)
let f_res = 1/(2*pi*sqrt(lres*cres))
let f_osc_mhz = f_osc/1e6
let f_resonator_mhz = f_res/1e6
let f_error_pct = 100*(f_osc - f_res)/f_res
echo f_osc_mhz = $&f_osc_mhz
echo f_resonator_mhz = $&f_resonator_mhz
echo f_error_pct = $&f_error_pct
meas tran osc_avg avg v(osc) from=$&t_first to=$&t_last
let duty_pct = 100*osc_avg/supply
echo duty_pct = $&duty_pct

meas tran idd_low avg i(vsupply) from=0.3u to=0.95u
meas tran idd_high avg i(vsupply) from=$&t_first to=$&t_last
meas tran icentre_high avg i(vcentre) from=$&t_first to=$&t_last
let idd_test_low_ua = -idd_low*1e6
let idd_test_high_ua = -idd_high*1e6
let node5_current_ua = -icentre_high*1e6
echo idd_test_low_ua = $&idd_test_low_ua
echo idd_test_high_ua = $&idd_test_high_ua
echo node5_current_ua = $&node5_current_ua
.endc
.end

* etalif_testosc start-up, amplitude, frequency and duty cycle on an LC resonator of Q 25 at 3.5 MHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param supply=1.8
.include ../../build/netlist/etalif_testosc.spice
.param cres=4.68p lres=442u rres=243k
.csparam cres={cres} lres={lres} vsupply={supply}
.options reltol=1e-4 method=gear

* SUPPLY AND BIAS
Vdd vdd 0 {supply}
Iref 0 vbn 5u
XMref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1

* RESONATOR
* two half inductors and two half loss resistors to a 1.2 V centre, which also carries the pair's DC current
Vcentre centre 0 1.2
Lp n5p centre {lres/2}
Ln n5n centre {lres/2}
Rp n5p centre {rres/2}
Rn n5n centre {rres/2}
Cres n5p n5n {cres}

* TEST PIN AND LOAD
Vtest test 0 pwl(0 0 1u 0 1.002u {supply})
Cosc osc 0 10f

X1 vdd 0 n5p n5n test vbn osc etalif_testosc

.control
tran 1n 14u 0 2n
let vd = v(n5p) - v(n5n)
let vabs = abs(vd)
meas tran amplitude max vabs from=12u to=14u
let threshold = 0.9 * amplitude
meas tran t_test when v(test)=0.9 rise=1
meas tran t_settle when vabs=threshold rise=1
let start_us = (t_settle - t_test) * 1e6

meas tran t_first when v(osc)=0.9 rise=1 td=10u
meas tran t_last when v(osc)=0.9 rise=11 td=10u
let f_osc = 10 / (t_last - t_first)
let f_res = 1 / (2 * pi * sqrt(lres * cres))
let f_osc_mhz = f_osc / 1e6
let f_res_mhz = f_res / 1e6
let f_error_pct = 100 * (f_osc - f_res) / f_res
meas tran osc_avg avg v(osc) from=$&t_first to=$&t_last
let duty_pct = 100 * osc_avg / vsupply

meas tran idd_low avg i(vdd) from=0.3u to=0.95u
meas tran idd_high avg i(vdd) from=$&t_first to=$&t_last
meas tran icentre_high avg i(vcentre) from=$&t_first to=$&t_last
let idd_low_ua = -idd_low * 1e6
let idd_high_ua = -idd_high * 1e6
let inode5_ua = -icentre_high * 1e6

echo "RESULT start_us $&start_us"
echo "RESULT amplitude_v $&amplitude"
echo "RESULT f_osc_mhz $&f_osc_mhz"
echo "RESULT f_resonator_mhz $&f_res_mhz"
echo "RESULT f_error_pct $&f_error_pct"
echo "RESULT duty_pct $&duty_pct"
echo "RESULT idd_test_low_ua $&idd_low_ua"
echo "RESULT idd_test_high_ua $&idd_high_ua"
echo "RESULT node5_current_ua $&inode5_ua"
.endc
.end

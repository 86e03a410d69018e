* etalif_testosc in normal mode: test low while node 5 carries a 3 MHz signal
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param supply=1.8
.include ../../build/netlist/etalif_testosc.spice

* SUPPLY AND BIAS
Vdd vdd 0 {supply}
Iref 0 vbn 5u
XMref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1

* NODE 5 SIGNAL
* 0.3 V peak differential, above the test-mode amplitude
Vsigp n5p 0 dc 1.2 sin(1.2 0.15 3Meg)
Vsign n5n 0 dc 1.2 sin(1.2 -0.15 3Meg)

* TEST PIN AND LOAD
Vtest test 0 0
Cosc osc 0 10f

X1 vdd 0 n5p n5n test vbn osc etalif_testosc

.control
tran 1n 5u 0 2n
meas tran osc_max max v(osc) from=0.5u to=5u
meas tran idd avg i(vdd) from=1u to=5u
meas tran inode5p avg i(vsigp) from=1u to=5u
meas tran inode5n avg i(vsign) from=1u to=5u
let idd_ua = -idd * 1e6
let node5_ua = -(inode5p + inode5n) * 1e6
echo "RESULT osc_max_v $&osc_max"
echo "RESULT idd_ua $&idd_ua"
echo "RESULT node5_dc_ua $&node5_ua"
.endc
.end

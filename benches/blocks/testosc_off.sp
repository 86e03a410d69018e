etalif_testosc in normal mode: test low while node 5 carries a 3 MHz signal
.include corner.spice
.include build/netlist/etalif_testosc.spice

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
iref 0 vbn 5u
xref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* NODE 5 SIGNAL
* 0.3 V peak differential, above the test-mode amplitude
vsigp n5p 0 dc 1.2 sin(1.2 0.15 3meg)
vsign n5n 0 dc 1.2 sin(1.2 -0.15 3meg)

* TEST PIN AND LOAD
vtest test 0 0
cosc osc 0 10f

x1 vdd 0 n5p n5n test vbn osc etalif_testosc

.control
tran 1n 5u 0 2n
meas tran osc_max max v(osc) from=0.5u to=5u
echo osc_max_v = $&osc_max
meas tran idd avg i(vsupply) from=1u to=5u
meas tran inode5p avg i(vsigp) from=1u to=5u
meas tran inode5n avg i(vsign) from=1u to=5u
let idd_ua = -idd*1e6
let node5_dc_ua = -(inode5p + inode5n)*1e6
echo idd_ua = $&idd_ua
echo node5_dc_ua = $&node5_dc_ua
.endc
.end

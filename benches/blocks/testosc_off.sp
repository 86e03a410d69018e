etalif_testosc in normal mode: test low while node 5 carries a 3 MHz signal
.include corner.spice
.include build/netlist/etalif_testosc.spice
.include build/netlist/etalif_bias.spice

* SUPPLY AND BIAS
* The bias block at code 7 has a supply of its own, so idd is the test cells' alone.
vsupply vdd 0 {vdd}
vbias vbias 0 {vdd}
xbias vbias 0 vbias vbias vbias 0 0 vcm vcmi vbn vbnt en0 en1 en2 en3 enb0 enb1 enb2 enb3 bg bg bgb bgb etalif_bias

* NODE 5 SIGNAL
* 0.3 V peak differential, above the test-mode amplitude
* around the bias block's vcm
bsigp drivep 0 v = v(vcm) + 0.15*sin(6.283185*3e6*time)
bsign driven 0 v = v(vcm) - 0.15*sin(6.283185*3e6*time)
vsigp drivep n5p 0
vsign driven n5n 0

* TEST PIN AND LOAD
vtest test 0 0
cosc osc 0 10f

x1 vdd 0 n5p n5n test vbn osc etalif_testosc

.control
op
let reference_ua = 1e6*@m.xbias.xmref.msky130_fd_pr__nfet_01v8[id]
echo reference_ua = $&reference_ua
if reference_ua < 3.5 or reference_ua > 6.5
  echo "Error: bias reference current $&reference_ua uA, expected near 5 uA"
end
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

etalif_bias enables and test switch at code 7 (trim 0111), with the edges of en0 and enb0 into their load
.include corner.spice
.include build/netlist/etalif_bias.spice

* One enable line's load: the nine cells' slice switches, about 54 gates of 1/0.15 um
* split between the two types, and 1 mm of wire.
.subckt enableload line vdd
xn n1 line n1 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=27
vn n1 0 0
xp p1 line p1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 mult=27
vp p1 vdd 0
cwire line 0 0.15p
.ends

vsupply vdd 0 {vdd}
vtrim0 trim0 0 dc {vdd} pulse({vdd} 0 20n 0.2n 0.2n 80n 200n)
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 0
vtest test 0 0
xbias vdd 0 trim0 trim1 trim2 trim3 test vcm vcmi vbn vbnt en0 en1 en2 en3 enb0 enb1 enb2 enb3 bg bg bgb bgb etalif_bias
xloaden0 en0 vdd enableload
xloadenb0 enb0 vdd enableload

.control
* STATIC LEVELS
op
if @m.xbias.xmref.msky130_fd_pr__nfet_01v8[id] < 2e-6
  echo operating point failed: the bias sat in its zero-current state
end
let supply_level = v(vdd)
set supply_level = "$&supply_level"
foreach line vbn vbnt en0 en1 en2 en3 enb0 enb1 enb2 enb3
  let level = v($line)
  echo {$line}_normal_v = $&level
end
alter vtest dc = $supply_level
op
foreach line vbn vbnt en0 en3 enb0 enb3
  let level = v($line)
  echo {$line}_test_v = $&level
end
let power = -i(vsupply)*v(vdd)*1e6
echo bias_power_test_uw = $&power
alter vtest dc = 0

* EDGES
let low = 0.1*$supply_level
let middle = 0.5*$supply_level
let high = 0.9*$supply_level
set low = "$&low"
set middle = "$&middle"
set high = "$&high"
tran 5p 200n
meas tran en0_fall trig v(en0) val=$high fall=1 targ v(en0) val=$low fall=1
meas tran en0_rise trig v(en0) val=$low rise=1 targ v(en0) val=$high rise=1
meas tran enb0_rise trig v(enb0) val=$low rise=1 targ v(enb0) val=$high rise=1
meas tran enb0_fall trig v(enb0) val=$high fall=1 targ v(enb0) val=$low fall=1
meas tran en0_off_delay trig v(trim0) val=$middle fall=1 targ v(en0) val=$middle fall=1
meas tran en0_on_delay trig v(trim0) val=$middle rise=1 targ v(en0) val=$middle rise=1
meas tran en0_top max v(en0) from=10n to=200n
meas tran en0_bottom min v(en0) from=10n to=200n
meas tran enb0_top max v(enb0) from=10n to=200n
meas tran enb0_bottom min v(enb0) from=10n to=200n
let edge_ns = vector(4)
let edge_ns[0] = en0_fall*1e9
let edge_ns[1] = en0_rise*1e9
let edge_ns[2] = enb0_fall*1e9
let edge_ns[3] = enb0_rise*1e9
let slowest_edge_ns = vecmax(edge_ns)
let en0_fall_ns = edge_ns[0]
let en0_rise_ns = edge_ns[1]
let enb0_fall_ns = edge_ns[2]
let enb0_rise_ns = edge_ns[3]
let off_delay_ns = en0_off_delay*1e9
let on_delay_ns = en0_on_delay*1e9
let tops = vector(2)
let tops[0] = en0_top
let tops[1] = enb0_top
let bottoms = vector(2)
let bottoms[0] = en0_bottom
let bottoms[1] = enb0_bottom
let above = 1e3*(vecmax(tops) - $supply_level)
let below = -1e3*vecmin(bottoms)
echo en0_fall_ns = $&en0_fall_ns
echo en0_rise_ns = $&en0_rise_ns
echo enb0_fall_ns = $&enb0_fall_ns
echo enb0_rise_ns = $&enb0_rise_ns
echo enable_slowest_edge_ns = $&slowest_edge_ns
echo en0_off_delay_ns = $&off_delay_ns
echo en0_on_delay_ns = $&on_delay_ns
echo enable_above_vdd_mv = $&above
echo enable_below_vss_mv = $&below
.endc
.end

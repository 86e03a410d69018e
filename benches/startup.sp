ETALIF bias start-up with 1 us and 1 ms supply ramps, against a steady copy

* Each bias drives a lumped copy of what it feeds: the tails of the nine
* transconductors and the IF amplifier (about 300 unit mirrors) and the
* common-mode inputs.
.subckt biasload itail vbn vcm vcmi
xtails itail vbn 0 0 sky130_fd_pr__nfet_01v8 w=1500 l=4 nf=100
ccm vcm 0 1p
ccmi vcmi 0 0.5p
.ends

* STEADY COPY
* Its load current at the start of the transient is the current the ramped copies must reach.
* The bias also has a zero-current operating point, so the nodesets start the Newton iteration
* from the live state. They only seed it, and the start-up devices are off in that state.
vsteady vddd 0 {vdd}
xsteady vddd 0 0 0 0 0 0 vcmd vcmid vbnd td ed0 ed1 ed2 ed3 ebd0 ebd1 ebd2 ebd3 bg_steady bg_steady bgb_steady bgb_steady etalif_bias
vsteadyload vddd itaild 0
xsteadyload itaild vbnd vcmd vcmid biasload
.nodeset v(xsteady.nb)={vdd-1.2} v(bg_steady)={vdd-1.2} v(xsteady.na)=0.7 v(xsteady.va)=0.95 v(vbnd)=0.75

* RAMPS
vfast vddf 0 pwl(0 0 1u {vdd})
xfast vddf 0 0 0 0 0 0 vcmf vcmif vbnf tf ef0 ef1 ef2 ef3 ebf0 ebf1 ebf2 ebf3 bg_fast bg_fast bgb_fast bgb_fast etalif_bias
vfastload vddf itailf 0
xfastload itailf vbnf vcmf vcmif biasload

vslow vdds 0 pwl(0 0 1m {vdd})
xslow vdds 0 0 0 0 0 0 vcms vcmis vbns ts es0 es1 es2 es3 ebs0 ebs1 ebs2 ebs3 bg_slow bg_slow bgb_slow bgb_slow etalif_bias
vslowload vdds itails 0
xslowload itails vbns vcms vcmis biasload

.save v(vddd) v(vddf) v(vdds) i(vsteadyload) i(vfastload) i(vslowload)

.control
* FAST RAMP
* A step of 20 ns at most sets how closely the last instant is read.
tran 10n 50u 0 20n

* EXPECTED CURRENT
* The load is 375 reference diodes wide, so a unit current below 2 uA means the steady copy
* missed its live state and gives no target.
let expected = i(vsteadyload)[0]
let expected_ma = 1e3*expected
let expected_unit_ua = 1e6*expected/375
echo expected_load_ma = $&expected_ma
echo expected_unit_ua = $&expected_unit_ua
if expected_unit_ua < 2
  echo "Error: the steady copy sits in its zero-current state"
end
let target = 0.9*expected
let supply90 = 0.9*v(vddd)[0]
set expected_current = "$&expected"
set target_current = "$&target"
set supply_level = "$&supply90"

* LAST INSTANT SHORT OF THE TARGET
* The figure runs from the supply reaching 90 % to the last instant at which the load current is
* still below 90 % of the steady copy's. The last crossing must exist, so a bias that never gets
* there fails the run.
meas tran fast_supply when v(vddf)=$supply_level rise=1
meas tran fast_reach when i(vfastload)=$target_current cross=last
let fast_late = (i(vfastload) lt $target_current)*(time - fast_supply)
meas tran fast_last max fast_late from=$&fast_supply to=50u
meas tran fast_final find i(vfastload) at=50u
let fast_ramp_us = 1e6*fast_last
let fast_reach_us = 1e6*(fast_reach - fast_supply)
let fast_settled_pct = 100*(fast_final - expected)/expected
echo fast_ramp_us = $&fast_ramp_us
echo fast_reach_us = $&fast_reach_us
echo fast_settled_pct = $&fast_settled_pct

* SLOW RAMP
* A bias that is up before the supply reaches 90 % reads zero, so the signed time of the last
* crossing is printed beside it.
tran 20n 1.05m 0 200n
meas tran slow_supply when v(vdds)=$supply_level rise=1
meas tran slow_reach when i(vslowload)=$target_current cross=last
let slow_late = (i(vslowload) lt $target_current)*(time - slow_supply)
meas tran slow_last max slow_late from=$&slow_supply to=1.05m
meas tran slow_final find i(vslowload) at=1.05m
let slow_ramp_us = 1e6*slow_last
let slow_reach_us = 1e6*(slow_reach - slow_supply)
let slow_settled_pct = 100*(slow_final - $expected_current)/$expected_current
echo slow_ramp_us = $&slow_ramp_us
echo slow_reach_us = $&slow_reach_us
echo slow_settled_pct = $&slow_settled_pct
.endc
.end

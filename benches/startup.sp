ETALIF bias start-up with 1 us and 1 ms supply ramps

* Each bias drives a lumped copy of what it feeds: the tails of the nine
* transconductors and the IF amplifier (about 300 unit mirrors) and the
* common-mode inputs.
.subckt biasload itail vbn vcm vcmi
xtails itail vbn 0 0 sky130_fd_pr__nfet_01v8 w=1500 l=4 nf=100
ccm vcm 0 1p
ccmi vcmi 0 0.5p
.ends

vfast vddf 0 pwl(0 0 1u {vdd})
xfast vddf 0 0 0 0 0 0 vcmf vcmif vbnf tf ef0 ef1 ef2 ef3 ebf0 ebf1 ebf2 ebf3 etalif_bias
vfastload vddf itailf 0
xfastload itailf vbnf vcmf vcmif biasload

vslow vdds 0 pwl(0 0 1m {vdd})
xslow vdds 0 0 0 0 0 0 vcms vcmis vbns ts es0 es1 es2 es3 ebs0 ebs1 ebs2 ebs3 etalif_bias
vslowload vdds itails 0
xslowload itails vbns vcms vcmis biasload

.control
tran 20n 1.05m 0 200n
meas tran supply_final find v(vddf) at=50u
let vdd90 = 0.9*supply_final
meas tran fast_supply when v(vddf)=$&vdd90 rise=1
meas tran fast_final find i(vfastload) at=50u
let fast_target = 0.9*fast_final
meas tran fast_bias when i(vfastload)=$&fast_target cross=last
let fast_ramp_us = (fast_bias - fast_supply)*1e6
meas tran slow_supply when v(vdds)=$&vdd90 rise=1
meas tran slow_final find i(vslowload) at=1.05m
let slow_target = 0.9*slow_final
meas tran slow_bias when i(vslowload)=$&slow_target cross=last
let slow_ramp_us = (slow_bias - slow_supply)*1e6
if fast_ramp_us < 0
  let fast_ramp_us = 0
end
if slow_ramp_us < 0
  let slow_ramp_us = 0
end
print fast_ramp_us slow_ramp_us
.endc
.end

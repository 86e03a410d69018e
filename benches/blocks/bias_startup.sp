etalif_bias start-up after 1 us and 1 ms supply ramps, against the expected unit current
.include corner.spice
.include build/netlist/etalif_bias.spice

* Each bias drives a lumped copy of its loads: about 300 unit mirrors on vbn, the
* common-mode amplifiers' gates on vcm and the input bias resistors on vcmi.
.subckt biasload vbn vcm vcmi
xtails tails vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1200 nf=100
vtails tails 0 0.6
ccm vcm 0 1p
ccmi vcmi 0 0.5p
.ends

* REFERENCE
* A steady instance gives the 27 C current of this process.
vsupply vdd 0 {vdd}
xref vdd 0 0 0 0 0 0 vcmr vcmir vbnr tr e0r e1r e2r e3r eb0r eb1r eb2r eb3r bg_ref bg_ref bgb_ref bgb_ref etalif_bias
btemper tsense 0 v=temper

* RAMPS
vfast vddf 0 pwl(0 0 1u {vdd})
xfast vddf 0 0 0 0 0 0 vcmf vcmif vbnf tf e0f e1f e2f e3f eb0f eb1f eb2f eb3f bg_fast bg_fast bgb_fast bgb_fast etalif_bias
xfastload vbnf vcmf vcmif biasload
vslow vdds 0 pwl(0 0 1m {vdd})
xslow vdds 0 0 0 0 0 0 vcms vcmis vbns ts e0s e1s e2s e3s eb0s eb1s eb2s eb3s bg_slow bg_slow bgb_slow bgb_slow etalif_bias
xslowload vbns vcms vcmis biasload

.save v(vdd) v(tsense) v(vddf) v(vdds) v(vbnf) v(vbns) v(vcmf) v(vcms) v(vcmr)
.save @m.xref.xmref.msky130_fd_pr__nfet_01v8[id]
.save @m.xfast.xmref.msky130_fd_pr__nfet_01v8[id] @m.xslow.xmref.msky130_fd_pr__nfet_01v8[id]

.control
* Scalars pass between the operating points and the transient as variables, because every
* analysis opens a plot of its own.
op
let corner_temp = v(tsense)
set corner_temperature = "$&corner_temp"
option temp = 27
op
let i27 = @m.xref.xmref.msky130_fd_pr__nfet_01v8[id]
let i27_ua = i27*1e6
let vdd90 = 0.9*v(vdd)
set reference = "$&i27"
set supply90 = "$&vdd90"
echo reference_27c_ua = $&i27_ua
if i27 < 3e-6
  echo the reference operating point failed: the bias sat in its zero-current state
end
option temp = $corner_temperature

* EXPECTED
* Temperature factors of the blended law (a = 4) against 27 C, from bias_current at tt.
* Another blend needs its own two factors here. The law between them is a quadratic in T.
let law_cold = 0.927
let law_hot = 1.053
let x = $corner_temperature - 27
let law = 1 + x*(x - 58)/(67*125)*(law_cold - 1) + x*(x + 67)/(58*125)*(law_hot - 1)
let expected = $reference*law
let expected_ua = expected*1e6
set expected_current = "$&expected"
echo expected_unit_ua = $&expected_ua

tran 20n 1.05m 0 200n
let fast = @m.xfast.xmref.msky130_fd_pr__nfet_01v8[id]
let slow = @m.xslow.xmref.msky130_fd_pr__nfet_01v8[id]
let fast_error = abs(fast - $expected_current)/$expected_current
let slow_error = abs(slow - $expected_current)/$expected_current
meas tran fast_supply when v(vddf)=$supply90 rise=1
meas tran slow_supply when v(vdds)=$supply90 rise=1
meas tran fast_bias when fast_error=0.1 cross=last
meas tran slow_bias when slow_error=0.1 cross=last
meas tran fast_final_error find fast_error at=50u
meas tran slow_final_error find slow_error at=1.05m
* A bias that is up before its supply reaches 90 % reads a negative time.
let fast_ramp_us = (fast_bias - fast_supply)*1e6
let slow_ramp_us = (slow_bias - slow_supply)*1e6
let fast_error_pct = 100*fast_final_error
let slow_error_pct = 100*slow_final_error
echo startup_fast_us = $&fast_ramp_us
echo startup_slow_us = $&slow_ramp_us
echo settled_error_fast_pct = $&fast_error_pct
echo settled_error_slow_pct = $&slow_error_pct

* COMMON MODE
* vcm has a loop and a start-up of its own, so it is timed apart, to within 1 % of the steady copy.
let vcm_fast_error = abs(v(vcmf) - v(vcmr))/v(vcmr)
let vcm_slow_error = abs(v(vcms) - v(vcmr))/v(vcmr)
meas tran fast_vcm when vcm_fast_error=0.01 cross=last
meas tran slow_vcm when vcm_slow_error=0.01 cross=last
meas tran vcm_steady find v(vcmr) at=50u
let vcm_fast_us = (fast_vcm - fast_supply)*1e6
let vcm_slow_us = (slow_vcm - slow_supply)*1e6
echo vcm_startup_fast_us = $&vcm_fast_us
echo vcm_startup_slow_us = $&vcm_slow_us
echo vcm_steady_v = $&vcm_steady
.endc
.end

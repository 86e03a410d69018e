ETALIF transconductor output noise and excess-noise factor at 1 MHz
.include corner.spice
.include build/netlist/etalif_bias.spice
.include build/netlist/etalif_gm.spice
.param lload=340

* BIAS AT CODE 7
vdd vdd 0 {vdd}
vcell vddc 0 {vdd}
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 0
vtest test 0 0
xbias vdd 0 trim0 trim1 trim2 trim3 test vcm vcmi vbn vbnt en0 en1 en2 en3 enb0 enb1 enb2 enb3 bg bg bgb bgb etalif_bias

* DIFFERENTIAL INPUT
vin vi 0 dc 0 ac 1
einp inp vcm vi 0 0.5
einn inn vcm vi 0 -0.5

* OUTPUTS INTO A DIFFERENTIAL SHORT
* The node mid floats, so the cell's own common-mode loop holds it at vcm.
* hout reads half the difference of the output currents, which is the current in a short between outp and outn.
* The cell is the load termination, with its own load length.
xc vddc 0 inp inn outp outn vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 lg lg etalif_gm lload={lload}
vshortp outp mid 0
vshortn outn mid 0
cmid mid 0 1p
hout hout 0 poly(2) vshortp vshortn 0 0.5 -0.5

* THERMOMETER
* The noise of an ideal 10 kohm resistor gives 4kT at the run's temperature.
rthermometer thermometer 0 10k

.control
* KLU gives wrong .noise results here
option sparse
op

* REFERENCE CHECK
* The bias block also has a zero-current operating point, so its unit current is checked first.
let reference_ua = 1e6*@m.xbias.xmref.msky130_fd_pr__nfet_01v8[id]
echo "reference_ua = $&reference_ua"
if reference_ua < 3.5
  echo "Error: reference current far below 5 uA, the bias block sits in its zero-current state"
end
let power_uw = -1e6*i(vcell)*v(vddc)
ac lin 1 1meg 1meg
let gm = abs(v(hout))
let gm_us = 1e6*gm
echo "gm_us = $&gm_us"
noise v(thermometer) vin lin 1 1meg 1meg 1
let kt4 = onoise_spectrum^2/10k
noise v(hout) vin lin 1 1meg 1meg 1
setplot noise2
let kt4gm = noise1.kt4*ac1.gm
let total = onoise_spectrum^2
foreach group tail in load load_resistor degeneration amplifier
  let {$group}_thermal = 0
  let {$group}_flicker = 0
end
foreach part core s1 s2 s4 s8
  let tail_thermal = tail_thermal + onoise.m.xc.xmtail_{$part}.msky130_fd_pr__nfet_01v8.id^2
  let tail_flicker = tail_flicker + onoise.m.xc.xmtail_{$part}.msky130_fd_pr__nfet_01v8.1overf^2
  foreach side p n
    let in_thermal = in_thermal + onoise.m.xc.xmin_{$part}_{$side}.msky130_fd_pr__nfet_01v8.id^2
    let in_flicker = in_flicker + onoise.m.xc.xmin_{$part}_{$side}.msky130_fd_pr__nfet_01v8.1overf^2
    let load_thermal = load_thermal + onoise.m.xc.xmload_{$part}_{$side}.msky130_fd_pr__pfet_01v8.id^2
    let load_flicker = load_flicker + onoise.m.xc.xmload_{$part}_{$side}.msky130_fd_pr__pfet_01v8.1overf^2
    let load_resistor_thermal = load_resistor_thermal + onoise_r.xc.xrload_{$part}_{$side}.rbody_thermal^2 + onoise_r.xc.xrload_{$part}_{$side}.rhead_thermal^2
    let degeneration_thermal = degeneration_thermal + onoise_r.xc.xrdeg_{$part}_{$side}.rbody_thermal^2 + onoise_r.xc.xrdeg_{$part}_{$side}.rhead_thermal^2
  end
end
foreach device sense_p sense_n ref_p ref_n tail_sense_p tail_sense_n tail_ref_p tail_ref_n diode_fold mirror_fold
  let amplifier_thermal = amplifier_thermal + onoise.m.xc.xm{$device}.msky130_fd_pr__nfet_01v8.id^2
  let amplifier_flicker = amplifier_flicker + onoise.m.xc.xm{$device}.msky130_fd_pr__nfet_01v8.1overf^2
end
foreach device diode_ref mirror_ref diode_cmo
  let amplifier_thermal = amplifier_thermal + onoise.m.xc.xm{$device}.msky130_fd_pr__pfet_01v8.id^2
  let amplifier_flicker = amplifier_flicker + onoise.m.xc.xm{$device}.msky130_fd_pr__pfet_01v8.1overf^2
end
let flicker = tail_flicker + in_flicker + load_flicker + amplifier_flicker
let eps = total/kt4gm
let eps_flicker = flicker/kt4gm
let eps_thermal = eps - eps_flicker
let eps_tail_thermal = tail_thermal/kt4gm
let eps_tail_flicker = tail_flicker/kt4gm
let eps_pair_thermal = in_thermal/kt4gm
let eps_pair_flicker = in_flicker/kt4gm
let eps_load_thermal = load_thermal/kt4gm
let eps_load_flicker = load_flicker/kt4gm
let eps_load_resistor = load_resistor_thermal/kt4gm
let eps_degeneration = degeneration_thermal/kt4gm
let eps_amplifier = (amplifier_thermal + amplifier_flicker)/kt4gm
let eps_rest = eps - eps_tail_thermal - eps_tail_flicker - eps_pair_thermal - eps_pair_flicker - eps_load_thermal - eps_load_flicker - eps_load_resistor - eps_degeneration - eps_amplifier
let output_pa = 1e12*onoise_spectrum
echo "output_noise_pa = $&output_pa"
echo "eps = $&eps"
echo "eps_thermal = $&eps_thermal"
echo "eps_flicker = $&eps_flicker"
echo "eps_tail_thermal = $&eps_tail_thermal"
echo "eps_tail_flicker = $&eps_tail_flicker"
echo "eps_pair_thermal = $&eps_pair_thermal"
echo "eps_pair_flicker = $&eps_pair_flicker"
echo "eps_load_thermal = $&eps_load_thermal"
echo "eps_load_flicker = $&eps_load_flicker"
echo "eps_load_resistor = $&eps_load_resistor"
echo "eps_degeneration = $&eps_degeneration"
echo "eps_amplifier = $&eps_amplifier"
echo "eps_bias_and_switches = $&eps_rest"
echo "power_uw = $&op1.power_uw"

* EPS AT EVERY LOAD LENGTH OF THE LADDER
foreach length 192 224 243 258 306 340 370
  alterparam lload = $length
  reset
  ac lin 1 1meg 1meg
  let gm_length = abs(v(hout))
  set ac_run = $curplot
  noise v(hout) vin lin 1 1meg 1meg 1
  let eps_length = onoise_spectrum^2/(noise1.kt4*{$ac_run}.gm_length)
  echo "eps_lload_{$length} = $&eps_length"
end
.endc

.end

ETALIF transconductor two-tone intermodulation, tail ratio and headroom at the peaks
.include corner.spice
.include build/netlist/etalif_bias.spice
.include build/netlist/etalif_gm.spice
.param tone=0.1565 lload=340
.options reltol=1e-5 abstol=1e-13 vntol=1e-8 method=gear

* BIAS AT CODE 7
vdd vdd 0 {vdd}
vddcell vddc 0 {vdd}
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 0
vtest test 0 0
xbias vdd 0 trim0 trim1 trim2 trim3 test vcm vcmi vbn vbnt en0 en1 en2 en3 enb0 enb1 enb2 enb3 bg bg bgb bgb etalif_bias

* TWO TONES
* Each tone is split evenly between the inputs, so tone is its peak differential amplitude.
vinp_low inp inp_high sin(0 {tone/2} 1.9meg)
vinp_high inp_high vcm sin(0 {tone/2} 2.1meg)
vinn_low inn inn_high sin(0 {-tone/2} 1.9meg)
vinn_high inn_high vcm sin(0 {-tone/2} 2.1meg)

* CELL AT CODE 7 AND ITS LOAD
* The second cell shares the output node and its common-mode loop, as on a ladder node. Both take
* the termination's load length.
xc vddc 0 inp inn outp outn vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 lgc lgc etalif_gm lload={lload}
xo vdd 0 vcm vcm outp outn vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 lgo lgo etalif_gm lload={lload}
rload outp outn 10k
cloadp outp 0 0.3p
cloadn outn 0 0.3p

.control
op

* REFERENCE CHECK
* The bias block also has a zero-current operating point, so its unit current is checked first.
let reference_ua = 1e6*@m.xbias.xmref.msky130_fd_pr__nfet_01v8[id]
echo "reference_ua = $&reference_ua"
if reference_ua < 3.5
  echo "Error: reference current far below 5 uA, the bias block sits in its zero-current state"
end

* OPERATING POINT
* The tail carries both sides, so the current per side is half its drain current.
let tail = 0
foreach part core s1 s2 s4
  let tail = tail + @m.xc.xmtail_{$part}.msky130_fd_pr__nfet_01v8[id]/2
end
let tail_ua = 1e6*tail
let power_uw = -1e6*i(vddcell)*v(vddc)
let output_cm_mv = 1000*((v(outp) + v(outn))/2 - v(vcm))
let vcm_mv = 1000*v(vcm)
let tail_node_mv = 1000*v(xc.tail_core)
let load_drop_mv = 1000*(v(vddc) - v(xc.load_core_p))
echo "tail_ua = $&tail_ua"
echo "power_uw = $&power_uw"
echo "vcm_mv = $&vcm_mv"
echo "output_cm_error_mv = $&output_cm_mv"
echo "tail_node_mv = $&tail_node_mv"
echo "load_drop_mv = $&load_drop_mv"

* INTERMODULATION AT THE NODE-5 LEVEL
* The tones share a 10 us period, analysed after 5 us of settling.
save v(outp) v(outn)
foreach part core s1 s2 s4
  save @m.xc.xmin_{$part}_p.msky130_fd_pr__nfet_01v8[id]
end
tran 2n 15u 5u 2n
let current = 0
foreach part core s1 s2 s4
  let current = current + @m.xc.xmin_{$part}_p.msky130_fd_pr__nfet_01v8[id]
end
let signal = current - mean(current)
let peak = vecmax(abs(signal))
let peak_ua = 1e6*peak
let tail_ratio = op1.tail/peak
echo "peak_ua = $&peak_ua"
echo "k = $&tail_ratio"
linearize v(outp) v(outn)
let out = v(outp) - v(outn)
let window = time lt 14.999u
let weight = mean(window)
let tone_low = 2*sqrt(mean(window*out*cos(2*pi*1.9meg*time))^2 + mean(window*out*sin(2*pi*1.9meg*time))^2)/weight
let tone_high = 2*sqrt(mean(window*out*cos(2*pi*2.1meg*time))^2 + mean(window*out*sin(2*pi*2.1meg*time))^2)/weight
let product_low = 2*sqrt(mean(window*out*cos(2*pi*1.7meg*time))^2 + mean(window*out*sin(2*pi*1.7meg*time))^2)/weight
let product_high = 2*sqrt(mean(window*out*cos(2*pi*2.3meg*time))^2 + mean(window*out*sin(2*pi*2.3meg*time))^2)/weight
let worst = (product_low + product_high + abs(product_low - product_high))/2
let tones = (tone_low + tone_high)/2
let im3_dbc = db(worst/tones)
let output_tone_mv = 1000*tones
echo "im3_dbc = $&im3_dbc"
echo "output_tone_mv = $&output_tone_mv"

* HEADROOM AT THE X4 PEAKS
* 0.202 V per tone is the X4 two-tone peak of 0.404 V, and 0.226 V adds the fast corner's 12 %.
* The loads take the length of the cells that drive X4.
alterparam lload = 224
foreach level 0.202 0.226
  alterparam tone = $level
  reset
  foreach part core s1 s2 s4
    save @m.xc.xmtail_{$part}.msky130_fd_pr__nfet_01v8[vds] @m.xc.xmtail_{$part}.msky130_fd_pr__nfet_01v8[vdsat]
    foreach side p n
      save @m.xc.xmin_{$part}_{$side}.msky130_fd_pr__nfet_01v8[vds] @m.xc.xmin_{$part}_{$side}.msky130_fd_pr__nfet_01v8[vdsat]
      save @m.xc.xmload_{$part}_{$side}.msky130_fd_pr__pfet_01v8[vds] @m.xc.xmload_{$part}_{$side}.msky130_fd_pr__pfet_01v8[vdsat]
    end
  end
  foreach device sense_p sense_n ref_p ref_n tail_sense_p tail_sense_n tail_ref_p tail_ref_n mirror_fold
    save @m.xc.xm{$device}.msky130_fd_pr__nfet_01v8[vds] @m.xc.xm{$device}.msky130_fd_pr__nfet_01v8[vdsat]
  end
  save @m.xc.xmmirror_ref.msky130_fd_pr__pfet_01v8[vds] @m.xc.xmmirror_ref.msky130_fd_pr__pfet_01v8[vdsat]
  tran 5n 15u 5u 5n
  let tail_mv = 1e3
  let pair_mv = 1e3
  let load_mv = 1e3
  foreach part core s1 s2 s4
    let margin = 1000*vecmin(@m.xc.xmtail_{$part}.msky130_fd_pr__nfet_01v8[vds] - @m.xc.xmtail_{$part}.msky130_fd_pr__nfet_01v8[vdsat])
    let tail_mv = (tail_mv + margin - abs(tail_mv - margin))/2
    foreach side p n
      let margin = 1000*vecmin(@m.xc.xmin_{$part}_{$side}.msky130_fd_pr__nfet_01v8[vds] - @m.xc.xmin_{$part}_{$side}.msky130_fd_pr__nfet_01v8[vdsat])
      let pair_mv = (pair_mv + margin - abs(pair_mv - margin))/2
      let margin = 1000*vecmin(abs(@m.xc.xmload_{$part}_{$side}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xc.xmload_{$part}_{$side}.msky130_fd_pr__pfet_01v8[vdsat]))
      let load_mv = (load_mv + margin - abs(load_mv - margin))/2
    end
  end
  let amplifier_mv = 1000*vecmin(abs(@m.xc.xmmirror_ref.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xc.xmmirror_ref.msky130_fd_pr__pfet_01v8[vdsat]))
  foreach device sense_p sense_n ref_p ref_n tail_sense_p tail_sense_n tail_ref_p tail_ref_n mirror_fold
    let margin = 1000*vecmin(@m.xc.xm{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xc.xm{$device}.msky130_fd_pr__nfet_01v8[vdsat])
    let amplifier_mv = (amplifier_mv + margin - abs(amplifier_mv - margin))/2
  end
  if $level < 0.21
    echo "x4_tail_margin_mv = $&tail_mv"
    echo "x4_pair_margin_mv = $&pair_mv"
    echo "x4_load_margin_mv = $&load_mv"
    echo "x4_amplifier_margin_mv = $&amplifier_mv"
  else
    echo "x4_fast_tail_margin_mv = $&tail_mv"
    echo "x4_fast_pair_margin_mv = $&pair_mv"
    echo "x4_fast_load_margin_mv = $&load_mv"
    echo "x4_fast_amplifier_margin_mv = $&amplifier_mv"
  end
end
.endc

.end

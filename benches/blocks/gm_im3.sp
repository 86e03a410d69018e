ETALIF transconductor two-tone intermodulation into 7 kohm
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/etalif_gm.spice
.temp 27
.param supply=1.8
.param tone=0.20
.option reltol=1e-4 vntol=1e-7 abstol=1e-12 method=gear

* BIAS
vdd vdd 0 {supply}
vcm vcm 0 1.2
iref vdd vbn 5u
xref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058

* TWO TONES
* Each tone is split evenly between the two inputs, so tone is its peak differential amplitude.
vinp_low inp inp_high sin(0 {tone/2} 1.9meg)
vinp_high inp_high vcm sin(0 {tone/2} 2.1meg)
vinn_low inn inn_high sin(0 {-tone/2} 1.9meg)
vinn_high inn_high vcm sin(0 {-tone/2} 2.1meg)

* CELL AND LOAD
xcell vdd 0 inp inn outp outn vcm vbn vbn vbn vbn 0 cm cm etalif_gm gm=143u itail=62u
rload outp outn 7k

.control
* The tones share a 10 us period, which is analysed after 5 us of settling.
foreach level 0.20 0.155
  alterparam tone = $level
  reset
  save v(outp) v(outn)
  foreach part core slice1 slice2 slice4
    save @m.xcell.xmin_{$part}_p.msky130_fd_pr__nfet_01v8[id]
  end
  foreach side p n
    save @m.xcell.xmtail_core_{$side}.msky130_fd_pr__nfet_01v8[vds] @m.xcell.xmtail_core_{$side}.msky130_fd_pr__nfet_01v8[vdsat]
    save @m.xcell.xmload_core_{$side}.msky130_fd_pr__pfet_01v8[vds] @m.xcell.xmload_core_{$side}.msky130_fd_pr__pfet_01v8[vdsat]
  end
  tran 2n 15u 5u 2n
  let current = 0
  foreach part core slice1 slice2 slice4
    let current = current + @m.xcell.xmin_{$part}_p.msky130_fd_pr__nfet_01v8[id]
  end
  let signal = current - mean(current)
  let peak_to_tail = vecmax(abs(signal))/62u

  * HEADROOM AT THE PEAKS
  let tail_margin_mv = 1e3
  let load_margin_mv = 1e3
  foreach side p n
    let margin = 1000*vecmin(@m.xcell.xmtail_core_{$side}.msky130_fd_pr__nfet_01v8[vds] - @m.xcell.xmtail_core_{$side}.msky130_fd_pr__nfet_01v8[vdsat])
    let tail_margin_mv = (tail_margin_mv + margin - abs(tail_margin_mv - margin))/2
    let margin = 1000*vecmin(@m.xcell.xmload_core_{$side}.msky130_fd_pr__pfet_01v8[vds] - @m.xcell.xmload_core_{$side}.msky130_fd_pr__pfet_01v8[vdsat])
    let load_margin_mv = (load_margin_mv + margin - abs(load_margin_mv - margin))/2
  end

  if $level > 0.18
    echo "peak_to_tail = $&peak_to_tail"
    echo "peak_tail_margin_mv = $&tail_margin_mv"
    echo "peak_load_margin_mv = $&load_margin_mv"
  else
    echo "peak_to_tail_ladder_level = $&peak_to_tail"
  end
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
  if $level > 0.18
    echo "im3_dbc = $&im3_dbc"
    echo "output_tone_mv = $&output_tone_mv"
  else
    echo "im3_ladder_level_dbc = $&im3_dbc"
  end
end
.endc

.end

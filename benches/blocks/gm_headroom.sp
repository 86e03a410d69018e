ETALIF transconductor headroom of the ladder cells at their own node's two-tone peaks
.include corner.spice
.include build/netlist/etalif_bias.spice
.include build/netlist/etalif_gm.spice
.param swing=1
.param scale_l4_x4=1 scale_l4_node3=1 scale_l2_x2=1 scale_termination=1
.param scale_l2_node3=1 scale_l2_x2_node1=1 scale_l4_x4_node5=1 scale_l4_x4_test=1

* LOAD LENGTHS OF THE LADDER, BY THE NODE A CELL DRIVES
* L4 gm2b has its own, because it drives node 5 alone in test mode.
.param lload_node1=370 lload_x2=258 lload_node3=243 lload_x4=224 lload_node5=340 lload_l4_node5=306

.options reltol=1e-4 method=gear

* BIAS AT CODE 7
vdd vdd 0 {vdd}
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 0
vtest test 0 0
xbias vdd 0 trim0 trim1 trim2 trim3 test vcm vcmi vbn vbnt en0 en1 en2 en3 enb0 enb1 enb2 enb3 bg bg bgb bgb etalif_bias

* CELL BETWEEN TWO LADDER NODES
* Two tones of half the input node's peak each drive the cell. rload is scaled at each corner so that
* the output reaches the peak of the node the cell drives, as the ladder's own impedances would.
* A second cell with its inputs at vcm shares the output node and its common-mode loop.
.subckt gm_between vdd vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 peak=0.313 rload=10k wtail=8.034 lres=20.48
+ lload=192
vinp_low inp inp_high dc 0 ac 0.5 sin(0 {swing*peak/4} 1.9meg)
vinp_high inp_high vcm sin(0 {swing*peak/4} 2.1meg)
vinn_low inn inn_high dc 0 ac -0.5 sin(0 {-swing*peak/4} 1.9meg)
vinn_high inn_high vcm sin(0 {-swing*peak/4} 2.1meg)
xcell vdd 0 inp inn outp outn vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 lgc lgc etalif_gm wtail={wtail} lres={lres} lload={lload}
xother vdd 0 vcm vcm outp outn vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 lgo lgo etalif_gm lload={lload}
rload outp outn {rload}
cloadp outp 0 0.3p
cloadn outn 0 0.3p
.ends

* WORST CELL OF EACH SWING CLASS
* Sensed and driven nodes: l4_x4 X4 to node 3, l4_node3 node 3 to X4, l2_x2 X2 to node 3, l2_node3
* node 3 to X2, l2_x2_node1 X2 to node 1, l4_x4_node5 X4 to node 5, and the termination node 5 to
* itself. l4_x4_test is L4 gm2b again, with node 5 at the test-mode amplitude.
xl4_x4 vdd vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 gm_between peak=0.404 rload={11.7k*scale_l4_x4} wtail=8.87 lres=25.83
+ lload={lload_node3}
xl4_node3 vdd vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 gm_between peak=0.380 rload={9.25k*scale_l4_node3} wtail=11.78 lres=17.4
+ lload={lload_x4}
xl2_x2 vdd vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 gm_between peak=0.373 rload={10.2k*scale_l2_x2} wtail=10.05 lres=20.2
+ lload={lload_node3}
xl2_node3 vdd vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 gm_between peak=0.380 rload={10.6k*scale_l2_node3} wtail=9.501 lres=22.05
+ lload={lload_x2}
xl2_x2_node1 vdd vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 gm_between peak=0.373 rload={7.7k*scale_l2_x2_node1} wtail=10.05 lres=20.2
+ lload={lload_node1}
xl4_x4_node5 vdd vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 gm_between peak=0.404 rload={9.6k*scale_l4_x4_node5} wtail=8.87 lres=25.83
+ lload={lload_l4_node5}
xl4_x4_test vdd vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 gm_between peak=0.404 rload={10.4k*scale_l4_x4_test} wtail=8.87 lres=25.83
+ lload={lload_l4_node5}
xtermination vdd vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 gm_between peak=0.313 rload={10.4k*scale_termination} wtail=8.034 lres=20.48
+ lload={lload_node5}

.control
set cells = ( l4_x4 l4_node3 l2_x2 l2_node3 l2_x2_node1 l4_x4_node5 l4_x4_test termination )
op

* REFERENCE CHECK
* The bias block also has a zero-current operating point, so its unit current is checked first.
let reference_ua = 1e6*@m.xbias.xmref.msky130_fd_pr__nfet_01v8[id]
echo "reference_ua = $&reference_ua"
if reference_ua < 3.5
  echo "Error: reference current far below 5 uA, the bias block sits in its zero-current state"
end
let vtail_mv = 1000*v(xl4_x4.xcell.vtail)
let vdsat_tail_mv = 1000*@m.xl4_x4.xcell.xmtail_core.msky130_fd_pr__nfet_01v8[vdsat]
echo "vtail_mv = $&vtail_mv"
echo "tail_vdsat_mv = $&vdsat_tail_mv"

* LOAD FOR EACH CELL
* The gain from input to output node at 2 MHz must be the ratio of the two nodes' peaks.
* The load cell's own impedance makes the gain less than proportional to rload, so two passes.
foreach cell $cells
  let scale_{$cell} = 1
end
let target_l4_x4 = 380/404
let target_l4_node3 = 404/380
let target_l2_x2 = 380/373
let target_termination = 1
let target_l2_node3 = 373/380
let target_l2_x2_node1 = 288/373
let target_l4_x4_node5 = 313/404
* 0.36 V is the testmode amplitude at tt and 1.8 V, above its 0.33 to 0.34 V at 1.7 V (tt and ff at
* 85 C, ff at -40 C).
let test_peak = 0.36
let target_l4_x4_test = test_peak/0.404
set base = $curplot
foreach pass 1 2
  ac lin 1 2meg 2meg
  set run = $curplot
  foreach cell $cells
    let gain_{$cell} = abs(v(x{$cell}.outp) - v(x{$cell}.outn))
  end
  setplot $base
  foreach cell $cells
    let scale_{$cell} = scale_{$cell}*target_{$cell}/{$run}.gain_{$cell}
    let value = scale_{$cell}
    alterparam scale_{$cell} = $&value
  end
  reset
end

* The two-tone output peak falls a little short of the small-signal estimate, so one transient
* at the nominal swing trims each load to the output node's peak.
let peak_l4_x4 = 0.380
let peak_l4_node3 = 0.404
let peak_l2_x2 = 0.380
let peak_termination = 0.313
let peak_l2_node3 = 0.373
let peak_l2_x2_node1 = 0.288
let peak_l4_x4_node5 = 0.313
let peak_l4_x4_test = test_peak
foreach cell $cells
  save v(x{$cell}.outp) v(x{$cell}.outn)
end
tran 5n 15u 5u 5n
set run = $curplot
foreach cell $cells
  let output_peak_{$cell} = vecmax(abs(v(x{$cell}.outp) - v(x{$cell}.outn)))
end
setplot $base
foreach cell $cells
  let scale_{$cell} = scale_{$cell}*peak_{$cell}/{$run}.output_peak_{$cell}
  let value = scale_{$cell}
  alterparam scale_{$cell} = $&value
  echo "{$cell}_load_scale = $&value"
end
reset

* MARGINS AT THE PEAKS
* swing 1.12 adds the fast corner's 12 % to every node.
foreach level 1 1.12
  alterparam swing = $level
  reset
  foreach cell $cells
    save v(x{$cell}.inp) v(x{$cell}.inn) v(x{$cell}.outp) v(x{$cell}.outn)
    foreach part core s1 s2 s4
      save @m.x{$cell}.xcell.xmtail_{$part}.msky130_fd_pr__nfet_01v8[vds] @m.x{$cell}.xcell.xmtail_{$part}.msky130_fd_pr__nfet_01v8[vdsat]
      foreach side p n
        save @m.x{$cell}.xcell.xmin_{$part}_{$side}.msky130_fd_pr__nfet_01v8[vds] @m.x{$cell}.xcell.xmin_{$part}_{$side}.msky130_fd_pr__nfet_01v8[vdsat]
        save @m.x{$cell}.xcell.xmload_{$part}_{$side}.msky130_fd_pr__pfet_01v8[vds] @m.x{$cell}.xcell.xmload_{$part}_{$side}.msky130_fd_pr__pfet_01v8[vdsat]
      end
    end
  end
  tran 5n 15u 5u 5n
  foreach cell $cells
    let tail_mv = 1e3
    let pair_mv = 1e3
    let load_mv = 1e3
    foreach part core s1 s2 s4
      let margin = 1000*vecmin(@m.x{$cell}.xcell.xmtail_{$part}.msky130_fd_pr__nfet_01v8[vds] - @m.x{$cell}.xcell.xmtail_{$part}.msky130_fd_pr__nfet_01v8[vdsat])
      let tail_mv = (tail_mv + margin - abs(tail_mv - margin))/2
      foreach side p n
        let margin = 1000*vecmin(@m.x{$cell}.xcell.xmin_{$part}_{$side}.msky130_fd_pr__nfet_01v8[vds] - @m.x{$cell}.xcell.xmin_{$part}_{$side}.msky130_fd_pr__nfet_01v8[vdsat])
        let pair_mv = (pair_mv + margin - abs(pair_mv - margin))/2
        let margin = 1000*vecmin(abs(@m.x{$cell}.xcell.xmload_{$part}_{$side}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x{$cell}.xcell.xmload_{$part}_{$side}.msky130_fd_pr__pfet_01v8[vdsat]))
        let load_mv = (load_mv + margin - abs(load_mv - margin))/2
      end
    end
    let input_peak_mv = 1000*vecmax(abs(v(x{$cell}.inp) - v(x{$cell}.inn)))
    let output_peak_mv = 1000*vecmax(abs(v(x{$cell}.outp) - v(x{$cell}.outn)))
    let tail_vdsat_mv = 1000*vecmax(@m.x{$cell}.xcell.xmtail_core.msky130_fd_pr__nfet_01v8[vdsat])
    if $level = 1
      set tag = {$cell}
    else
      set tag = {$cell}_fast
    end

    * The test-mode amplitude does not follow the trimmed gain, so that cell is judged at its own peak only.
    strcmp test_cell $cell l4_x4_test
    if $level = 1 | $test_cell <> 0
      echo "{$tag}_input_peak_mv = $&input_peak_mv"
      echo "{$tag}_output_peak_mv = $&output_peak_mv"
      echo "{$tag}_tail_vdsat_mv = $&tail_vdsat_mv"
      echo "{$tag}_tail_margin_mv = $&tail_mv"
      echo "{$tag}_pair_margin_mv = $&pair_mv"
      echo "{$tag}_load_margin_mv = $&load_mv"
    end
  end
end
.endc

.end

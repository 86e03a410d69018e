ETALIF transconductor Gm and tail current of the nine ladder cells at code 7
.include corner.spice
.include build/netlist/etalif_bias.spice
.include build/netlist/etalif_gm.spice

* BIAS AT CODE 7
vdd vdd 0 {vdd}
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 0
vtest test 0 0
xbias vdd 0 trim0 trim1 trim2 trim3 test vcm vcmi vbn vbnt en0 en1 en2 en3 enb0 enb1 enb2 enb3 bg bg bgb bgb etalif_bias

* INPUT AROUND VCM
* ehold copies vcm, so no test current flows in the bias block's divider.
ehold hold 0 vcm 0 1
vinp inp hold dc 0 ac 0.5
vinn inn hold dc 0 ac -0.5

* CELLS WITH THEIR OUTPUTS HELD AT VCM
.subckt gm_held vdd hold inp inn vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 wtail=8.034 lres=20.48 lload=192
xcell vdd 0 inp inn outp outn vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 lg lg etalif_gm wtail={wtail} lres={lres}
+ lload={lload}
voutp outp hold 0
voutn outn hold 0
.ends

* Groups are named by the node each cell senses and, where two cells of one size differ in their
* load length, by the node it drives.
xl2_node1 vdd hold inp inn vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 gm_held wtail=7.103 lres=21.09 lload=258
xl2_node3 vdd hold inp inn vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 gm_held wtail=9.501 lres=22.05 lload=258
xl2_x2_node1 vdd hold inp inn vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 gm_held wtail=10.05 lres=20.2 lload=370
xl2_x2_node3 vdd hold inp inn vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 gm_held wtail=10.05 lres=20.2 lload=243
xl4_node3 vdd hold inp inn vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 gm_held wtail=11.78 lres=17.4 lload=224
xl4_node5 vdd hold inp inn vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 gm_held wtail=9.574 lres=16.84 lload=224
xl4_x4_node3 vdd hold inp inn vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 gm_held wtail=8.87 lres=25.83 lload=243
xl4_x4_node5 vdd hold inp inn vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 gm_held wtail=8.87 lres=25.83 lload=306
xtermination vdd hold inp inn vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 gm_held wtail=8.034 lres=20.48 lload=340

.control
op

* REFERENCE CHECK
* The bias block also has a zero-current operating point, so its unit current is checked first.
let reference_ua = 1e6*@m.xbias.xmref.msky130_fd_pr__nfet_01v8[id]
echo "reference_ua = $&reference_ua"
if reference_ua < 3.5
  echo "Error: reference current far below 5 uA, the bias block sits in its zero-current state"
end
let vcm_mv = 1000*v(vcm)
echo "vcm_mv = $&vcm_mv"

foreach cell l2_node1 l2_node3 l2_x2_node1 l2_x2_node3 l4_node3 l4_node5 l4_x4_node3 l4_x4_node5 termination
  let tail = 0
  foreach part core s1 s2 s4
    let tail = tail + @m.x{$cell}.xcell.xmtail_{$part}.msky130_fd_pr__nfet_01v8[id]/2
  end
  let tail_ua = 1e6*tail
  echo "{$cell}_tail_ua = $&tail_ua"
end
ac lin 1 1meg 1meg
foreach cell l2_node1 l2_node3 l2_x2_node1 l2_x2_node3 l4_node3 l4_node5 l4_x4_node3 l4_x4_node5 termination
  let gm_us = 1e6*real(i(v.x{$cell}.voutp) - i(v.x{$cell}.voutn))/2
  echo "{$cell}_gm_us = $&gm_us"
end
.endc

.end

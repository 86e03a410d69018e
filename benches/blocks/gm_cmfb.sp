ETALIF transconductor common-mode loop on a shared ladder node
.include corner.spice
.include build/netlist/etalif_bias.spice
.include build/netlist/etalif_gm.spice
.param vid=0 lload=370

* BIAS AT CODE 7
vdd vdd 0 {vdd}
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 0
vtest test 0 0
xbias vdd 0 trim0 trim1 trim2 trim3 test vcm vcmi vbn vbnt en0 en1 en2 en3 enb0 enb1 enb2 enb3 bg bg bgb bgb etalif_bias

* NODE WITH TWO CELLS AND THE LADDER CAPACITOR
* The second cell is wired as the termination, inputs crossed onto the node. Both take the longest
* load length of the ladder (node 1), which leaves the loop the least gain.
* vid holds the node at a differential peak, so the loop gain is read where the sense is steered hardest.
vinp inp vcm {vid/2}
vinn inn vcm {-vid/2}
xunder vdd 0 inp inn outp outn vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 cmo lg etalif_gm lload={lload}
xother vdd 0 outn outp outp outn vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 cmo lg etalif_gm lload={lload}
cladder outp outn 3.3p
cnodep outp 0 0.3p
cnoden outn 0 0.3p

* LOOP BREAK
* Both cells share cmo and lg here, so one break opens every common-mode loop on the node.
vbreak lg cmo dc 0 ac 1
iinject 0 lg dc 0 ac 0

.control

* REFERENCE CHECK
* The bias block also has a zero-current operating point, so its unit current is checked first.
op
let reference_ua = 1e6*@m.xbias.xmref.msky130_fd_pr__nfet_01v8[id]
echo "reference_ua = $&reference_ua"
if reference_ua < 3.5
  echo "Error: reference current far below 5 uA, the bias block sits in its zero-current state"
end
foreach level 0 0.313 0.404 0.452
  alterparam vid = $level
  reset
  op
  let output_cm_mv = 1000*((v(outp) + v(outn))/2 - v(vcm))
  let swing = v(outp) - v(outn)
  if $level = 0
    echo "output_cm_error_mv = $&output_cm_mv"
  end
  if $level = 0.452
    echo "node_swing_x4_fast_v = $&swing"
    echo "output_cm_error_x4_fast_mv = $&output_cm_mv"
  end
  alter @vbreak[acmag]=1
  alter @iinject[acmag]=0
  ac dec 40 1k 2g
  set voltage_run = $curplot
  let tv = -v(cmo)/v(lg)
  alter @vbreak[acmag]=0
  alter @iinject[acmag]=1
  ac dec 40 1k 2g
  let ti = i(vbreak)/(1 - i(vbreak))
  let tv = {$voltage_run}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  let dc_db = loop_db[0]
  meas ac unity_hz when loop_db=0
  meas ac unity_phase find loop_phase when loop_db=0
  let pm = 180 + unity_phase
  let ugf = unity_hz/1e6
  if $level = 0
    echo "cmfb_pm_deg = $&pm"
    echo "cmfb_ugf_mhz = $&ugf"
    echo "cmfb_dc_loop_gain_db = $&dc_db"
  end
  if $level = 0.313
    echo "cmfb_dc_gain_node5_peak_db = $&dc_db"
    echo "cmfb_pm_node5_peak_deg = $&pm"
  end
  if $level = 0.404
    echo "cmfb_dc_gain_x4_peak_db = $&dc_db"
    echo "cmfb_pm_x4_peak_deg = $&pm"
  end
  if $level = 0.452
    echo "cmfb_dc_gain_x4_fast_peak_db = $&dc_db"
    echo "cmfb_pm_x4_fast_peak_deg = $&pm"
  end
end
.endc

.end

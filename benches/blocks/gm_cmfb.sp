ETALIF transconductor common-mode loop gain on a shared node
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/etalif_gm.spice
.temp 27
.param supply=1.8

* BIAS
vdd vdd 0 {supply}
vcm vcm 0 1.2
iref vdd vbn 5u
xref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058

* BOTH LOOPS BROKEN
* The two cells share cmo and lg, so one break opens every common-mode loop on the node.
* The second cell is wired as a termination, with its inputs crossed to the outputs.
cload_p outp 0 1p
cload_n outn 0 1p
xunder vdd 0 vcm vcm outp outn vcm vbn vbn vbn vbn 0 cmo lg etalif_gm
xother vdd 0 outn outp outp outn vcm vbn vbn vbn vbn 0 cmo lg etalif_gm
vbreak lg cmo dc 0 ac 1
iinject 0 lg dc 0 ac 0

* ONE LOOP BROKEN
* Here the second cell keeps its own loop closed, so this loop sees a node already held near 2 mS.
cload_p1 outp1 0 1p
cload_n1 outn1 0 1p
xunder1 vdd 0 vcm vcm outp1 outn1 vcm vbn vbn vbn vbn 0 cmo1 lg1 etalif_gm
xother1 vdd 0 outn1 outp1 outp1 outn1 vcm vbn vbn vbn vbn 0 cmo_other1 cmo_other1 etalif_gm
vbreak1 lg1 cmo1 dc 0 ac 1
iinject1 0 lg1 dc 0 ac 0

.control
op

* OPERATING POINT
let output_cm_error_mv = 1000*((v(outp) + v(outn))/2 - 1.2)
let load_gm = 0
foreach part core slice1 slice2 slice4 slice8
  let load_gm = load_gm + @m.xunder.xmload_{$part}_p.msky130_fd_pr__pfet_01v8[gm]
end

* HEADROOM
* Slice 8 is off at code 7, so only the enabled slices are scanned.
let headroom_pair_mv = 1e3
let headroom_tail_mv = 1e3
let headroom_load_mv = 1e3
foreach part core_p core_n slice1_p slice1_n slice2_p slice2_n slice4_p slice4_n
  let margin = 1000*(@m.xunder.xmin_{$part}.msky130_fd_pr__nfet_01v8[vds] - @m.xunder.xmin_{$part}.msky130_fd_pr__nfet_01v8[vdsat])
  let headroom_pair_mv = (headroom_pair_mv + margin - abs(headroom_pair_mv - margin))/2
  let margin = 1000*(@m.xunder.xmtail_{$part}.msky130_fd_pr__nfet_01v8[vds] - @m.xunder.xmtail_{$part}.msky130_fd_pr__nfet_01v8[vdsat])
  let headroom_tail_mv = (headroom_tail_mv + margin - abs(headroom_tail_mv - margin))/2
  let margin = 1000*(@m.xunder.xmload_{$part}.msky130_fd_pr__pfet_01v8[vds] - @m.xunder.xmload_{$part}.msky130_fd_pr__pfet_01v8[vdsat])
  let headroom_load_mv = (headroom_load_mv + margin - abs(headroom_load_mv - margin))/2
end
let headroom_cm_amp_mv = 1e3
foreach part sense_p sense_n ref_p ref_n tail_cm_p tail_cm_n sink_cmo
  let margin = 1000*(@m.xunder.xm{$part}.msky130_fd_pr__nfet_01v8[vds] - @m.xunder.xm{$part}.msky130_fd_pr__nfet_01v8[vdsat])
  let headroom_cm_amp_mv = (headroom_cm_amp_mv + margin - abs(headroom_cm_amp_mv - margin))/2
end
echo "output_cm_error_mv = $&output_cm_error_mv"
echo "headroom_pair_mv = $&headroom_pair_mv"
echo "headroom_tail_mv = $&headroom_tail_mv"
echo "headroom_load_mv = $&headroom_load_mv"
echo "headroom_cm_amp_mv = $&headroom_cm_amp_mv"

* TIAN INJECTIONS
ac dec 40 1k 2g
alter @vbreak[acmag]=0
alter @iinject[acmag]=1
alter @vbreak1[acmag]=0
alter @iinject1[acmag]=1
ac dec 40 1k 2g

* LOOP GAINS
let tv = -ac1.v(cmo)/ac1.v(lg)
let ti = ac2.i(vbreak)/(1 - ac2.i(vbreak))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let tv1 = -ac1.v(cmo1)/ac1.v(lg1)
let ti1 = ac2.i(vbreak1)/(1 - ac2.i(vbreak1))
let loop1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let loop1_db = db(loop1)
meas ac unity_hz when loop_db=0
meas ac unity_phase find loop_phase when loop_db=0

* The amplifier gain is read in the voltage-injection run, with both outputs following lg.
let amplifier = ac1.v(cmo)/((ac1.v(outp) + ac1.v(outn))/2)
let cmfb_amplifier_gain = abs(amplifier[0])
let cmfb_loop_transconductance_ms = 1000*cmfb_amplifier_gain*op1.load_gm
let cmfb_dc_loop_gain_db = loop_db[0]
let cmfb_ugf_mhz = unity_hz/1e6
let cmfb_pm_deg = 180 + unity_phase
let cmfb_one_loop_max_db = vecmax(loop1_db)

* REPORT
echo "cmfb_amplifier_gain = $&cmfb_amplifier_gain"
echo "cmfb_loop_transconductance_ms = $&cmfb_loop_transconductance_ms"
echo "cmfb_dc_loop_gain_db = $&cmfb_dc_loop_gain_db"
echo "cmfb_ugf_mhz = $&cmfb_ugf_mhz"
echo "cmfb_pm_deg = $&cmfb_pm_deg"
echo "cmfb_one_loop_max_db = $&cmfb_one_loop_max_db"
.endc

.end
